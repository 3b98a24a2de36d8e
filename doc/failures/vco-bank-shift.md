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

The third attempt gave the tail 66 units (792 um) and left the tank as released. The smallest swing at
ss_125C_1v71 came to 1.224 V, still in band 0 at 0.40 V, and every other vco row stayed met at the
three corners and both crossings, with the switch stress at ff at 1.794 V and the reach above the
preset at ss at 61.2 MHz. A partial run with 70 units read 1.257 V in that band (three runs of band
0 at ss), but each unit also adds current and switch stress at ff, so 66 units are kept. The tail
was then halved in current density against the supply pushing (doc/failures/vco-supply-pushing.md),
which brings the swing at ss to 1.253 V with every vco row still met. At tt, ss and ff the vco bench
read f_low 4.436, 4.390 and 4.465 GHz, f_high 5.225, 5.234 and 5.193 GHz, the smallest swing 1.416,
1.253 and 1.490 V, the reach above the preset 77.0, 61.0 and 92.0 MHz and the switch stress 1.702,
1.612 and 1.794 V, with a core current of 6.08, 6.06 and 6.00 mA.

This design was not kept. Every band sat 20 to 40 MHz lower, so calibration chose band 4 at all three
corners. At ff_n40C_1v89 the loop then locked at 0.76 V, where the gain is 282 MHz/V, and the model
read fc 3.85 MHz against the bandwidth row's 3.75 MHz, with model_agrees at 22.2 % against 20 %
(`signoff sim signoff/howvane.toml loop model` of that tree with the calibration, model and loop
benches started from the settled tank, schematic). With the bandgap preset of 0.85 V the same corner
read 3.85 MHz as well. The release keeps 62 units and 1.185 V at ss. More swing at ss needs a gain at
the lock point that does not rise at ff (signoff/pending, vco-gain-spread), so the row stands as out
of reach with these three attempts.

With 66 units the plain start run of the pushing measurement at the slow and cold crossing (1.68 V)
again went into gmin stepping and stopped on the overflow in the kit's varactor model. The starting
guesses that failed were not on the varactors but in the bias. The consumers' sink nodes sit at
0.42 V there, and the bias OTA's mirror (xbias.ob) at 0.51 V against the cell's own nodeset of
0.73 V. The band deck now starts the three sink nodes at the supply less 1.2 V and xbias.ob at the
supply less 1.15 V. In plain runs of the start deck at the three corners and both crossings, each at
vdd and at vdd plus and minus 30 mV, 7 of the 15 went into gmin stepping before this change and 3
after it (all at ff_n40C_1v89, where stepping finishes without an error), with the 792 um tail and
again with the 1584 um tail that is kept. At ss_125C_1v71, where the bench ran with and without
these nodesets (792 um tail), its figures agree within 0.03 % and the pushing within 0.3 MHz/V, so
they change the starting guess and not the operating point.
