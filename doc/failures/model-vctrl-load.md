The model bench measured 1.06 pF on vctrl at the lock point at tt and 1.08 pF at ss (AC from vctrl into vco_core with its coil, buffers and loads, and into the idle pump), with 20 fF of route beside it. The plan left 0.3 pF for the varactor and the pump inside C2 of 1.33 pF, and the filter's C2 plate is 1.05 pF at tt, so C2 came to 2.13 pF at tt and 2.27 pF at ss. The pole fell from 13.5 MHz to 8.7 and 6.8 MHz, and the model gave 55.8 deg of phase margin at tt and 54.6 deg at ss, under the specification's 55 there. fc stays in its row at 2.66 and 2.72 MHz.

Almost all of the load is the varactor. In a first tt run the load read 1.16 pF at 0.9 V with the pump left out, and 41 fF with the VCO left out. The VCO's tuning range needs that varactor, so the margin must come back in the filter: with the plate cut to about 0.1 pF, C2 returns near 1.33 pF and the pole near 13 MHz.

The C2 plate in analog/lpf.spice is now 0.23 pF (10.5 um square), so C2 with the load is 1.34, 1.38 and 1.51 pF at tt, ss and ff, and the model gives 61.5, 61.7 and 57.8 deg (model part of `signoff sim signoff/howvane.toml loop --corner CORNER`). The smaller plate also made the pfdcp bench's vctrl too light, which doc/failures/pfdcp-vctrl-load.md records.
