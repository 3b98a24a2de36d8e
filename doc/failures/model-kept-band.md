The model bench judged fc and phase margin only in the band that calibration keeps, and calibration reads each band window as the floor of its mean count. The gated counter in silicon reads n or n + 1 with the window's phase. At ss_125C_1v71 band 4 reads 258 or 259 and band 3 253 or 254, and in six of the eight combinations the sequencer keeps band 3 (258 and 254 tie, and a tie keeps the last trial), where calibration always kept band 4. Band 3 meets 4.8 GHz near the top of the control range, where the VCO's gain falls to about half of band 4's, and the bench still printed fc 3.06 MHz for band 4.

The model bench now steps the sequencer's band search over every combination of floor and floor + 1 reads and judges each band that it can keep at its own lock point (Loop, Calibration, with the runs). At ss band 3 locks at 1.226 V with 91.2 MHz/V, and fc reads 1.27 MHz (62.3 deg), so bandwidth_kept_low fails there. Band 3's fit at 0.8, 1.05 and 1.3 V is moved 90 MHz down onto its band trial on pll_core, as calibration moves band 4's by 94 MHz, and at 91 MHz/V each 10 MHz of that move shifts the lock point by about 0.1 V. Three attempts to hold the VCO's gain over the whole lock range did not meet the row, and the release's varactor slices stand (doc/failures/vco-gain-top.md).
