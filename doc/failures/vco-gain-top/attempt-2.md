Two full-swing slices below and two divided slices at the top of the ladder: taps of 0.96, 1.06, 1.39
and 1.45 V with 17, 54, 58 and 58 fingers (187 a side, as the release), coupled at 7, 7.6, 1.5 and 1.5
times their largest capacitance. The upper pair passes less of ff's larger capacitance step, so it
lifts the top of the window at ss without raising ff as much. Over the lock range the gain was 116 to
257, 117 to 245 and 121 to 276 MHz/V at tt, ss and ff (scratch sweeps), and at the preset 204.5 to
229.6 MHz/V at the corners and both crossings, within the plan's 220 MHz/V and 12 %.

With the VCO buffer of this release, `signoff sim signoff/howvane.toml model --corner CORNER -j 1
--samples 0` (schematic blocks, extracted ILFD core) gave:

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| bandwidth (fc, MHz) | 3.333 | 3.074 | 3.738 |
| phase margin (deg) | 60.7 | 60.7 | 57.2 |
| fc_kept_min_mhz (band, lock point, gain) | 3.333 | 1.523 (band 3, 1.178 V, 112.3 MHz/V) | 3.738 |
| lock_time (us) | 6.13 | 5.64 | 6.13 |

bandwidth_kept_low still fails at ss (1.52 against 1.24 MHz with the release's slices). The
specification's bandwidth row at ff came within 0.012 MHz of 3.75, the vco bench's reach below the
preset at ff within 0.1 MHz of its 60 MHz row (60.1 against 69.5 MHz), and the pushing at ss went
from -249 to -267 MHz/V. Not kept: it does not meet the row, and it leaves two met rows without
margin.
