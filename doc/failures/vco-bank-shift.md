Read from the settled tank, the VCO misses two rows: the swing at ss_125C_1v71 (1.196 V against at
least 1.2, in band 0 at 0.40 V, the lowest frequency of the grid) and the low end at the slow and
cold crossing (4.760 GHz against at most 4.68). Two resizings of vco_core were run on the vco bench
at the three corners and both crossings (`signoff sim signoff/howvane.toml vco -j 1 --samples 0`
with each point's temperature and supply given by --at, on a copy of the tree).

The first made every band capacitor 1.2 times larger (w and l of 7.23, 10.35 and 14.68 um), kept
the band switches at 0.385 um per fF, and gave the tail 62 units instead of 60. The low end at the
slow and cold crossing came down to 4.624 GHz, the top at the fast and hot crossing stayed at
5.023 GHz, and the smallest overlap fell to 36 %, all met. The swing at ss fell to 1.185 V, because
the closed switches now carry more of the tank's current and the lowest band sits lower still.

The second also widened the band switches to 0.5 um per fF and gave the tail 64 units. The fast and
hot crossing ran (swing 1.351 V, top 4.985 GHz), but at ss the run of band 0 at 1.30 V and at the
slow and cold crossing the plain start run at 1.68 V stopped in the operating point with the kit's
varactor model out of range (cosh of about 1000 on a varactor's gate), so the bench gave no figure.

The first resizing is in the release, since it meets the low end at every corner and crossing and
the model and loop benches hold their rows with it (fc 2.67, 2.99 and 3.50 MHz at tt, ss and ff in
`signoff sim signoff/howvane.toml model -j 1 --samples 0 --corner CORNER` on a copy of the tree). The
swing at ss stays in signoff/pending. The next attempt takes the swing back from the tail current
alone and starts the varactor gates from a nodeset that holds at the new sizes.
