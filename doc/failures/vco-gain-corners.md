With three varactor slices of equal size at 1.03, 1.33 and 1.63 V, the VCO gain peaked near 1.0 V at tt but near 0.78 V at ss_125C_1v71 and 1.15 V at ff_n40C_1v89. The kit moves the varactor threshold by 0.11 V either way at those corners, and the offsets, taken from vdd, move the same way by 5 %. With the slices at 0.95, 1.25 and 1.55 V, the lowest band at ss reached only 55 MHz above its 0.85 V frequency, short of the 60 MHz that calibration needs.

The offsets now run from 0.67 to 1.72 V over four slices, and the two outer slices are the larger ones (64 and 70 fingers against 44). The gain curve is flatter over the window, each band reaches 60 MHz or more either side of 0.85 V at every corner, and the gain at the preset stays within a few percent of 2 pi x 220 MHz/V.

With the offsets taken from the clamp and the tail of 66 units at 4 uA/um (a design that was not kept, doc/failures/vco-bank-shift.md), the gain at the preset is 247, 209 and 266 MHz/V at tt, ss and ff (203 and 278 at the slow and cold and the fast and hot crossings), against 2 pi x 220 MHz/V within 12 % in the architecture's loop budget (194 to 246 MHz/V). tt is just over (247 against 246 MHz/V), and ff and the fast and hot crossing are out. No further attempt was run. The analysis below is for the next one.

- The flat gain of the earlier design came from the corner supplies, not from the circuit. Its offsets followed vdd, so they sat 5 % low at ss (1.71 V) and 5 % high at ff (1.89 V), which held the gain within a few percent at the corners. On the chip the supply does not follow the process, and the same offsets gave -678 MHz/V of pushing at tt, so that path stays closed.
- The clamp's VGS now rises 2 % at ss and falls 3 % at ff. To bring ss up and ff down as before, the offsets must move about 7 % down at ss and 8 % up at ff from where they are now. A VGS with a negative temperature coefficient would do that at the corners (hot ss, cold ff), but it would move the crossings (cold ss, hot ff) the wrong way by the same amount and widen the spread there.
- At 0.85 V the control voltage lies between the 0.67 and 1.12 V slices, which are 0.45 V apart, where the upper slices are 0.13 and 0.21 V apart. The gain there depends on where the edges of those two slices fall, and the kit moves them by about 0.11 V at ss and ff. A fifth slice near 0.9 V, with the outer slices trimmed to keep the reach, should make the gain flatter over such a shift. It costs some of the band overlap, which has 36 % against 25 % at ss.
- The usual fix is in the loop. Trimming the pump current from a gain measured during the band search (two counts at 0.75 and 0.95 V) holds Icp x Kvco, and with it fc, whatever the varactor does.

## Coupling ratio instead of a fifth slice

Before changing the slices we measured the release's gain in band 3 from 0.45 to 1.25 V in steps of 0.1 V at tt, ss and ff, with the vco bench's deck and start state. The gain peaks at 212, 237 and 269 MHz/V, near 0.80, 0.85 and 0.90 V. The peaks differ by the same factor as the gain at the preset (1.27 between ff and ss) and lie only 0.1 V apart, so the spread is an error of scale and not of position.

The kit's corner cards for sky130_fd_pr__cap_var_lvt account for it. They change a finger's length by 0.02 um on the drawn 0.18 um, the oxide by +6 and -5 % and the depletion capacitance by 10 %, which scales the capacitance step of one finger to 0.84 of tt at ss and 1.18 at ff. The threshold moves by 0.112 V either way, and the clamp's offsets move 2 to 3 % (0.02 to 0.04 V) with it, so the measured peaks lie only 0.1 V apart. A fifth slice makes the curve flatter and leaves the scale as it is. Placing the preset on a slope instead would need the gain to rise 27 % over 0.1 V. The fifth slice was therefore not run.

The coupling capacitor does act on the scale. A slice behind a coupling capacitor Cc passes (Cc/(Cc + Cv))^2 of its own step, so a small Cc divides a large step down more than a small one, and the MIM's own corner (+11.5 % at ss, -11 % at ff) moves the same way. We chose layouts with a large-signal model of the slices (the kit's capacitance law averaged over the gate swing, in series with the coupling capacitor), scaled to the measured release, and ran five of them on the bench's deck and start state before the one below. The model predicted the division well and the effect of moving slices poorly (266 MHz/V measured against 255 predicted at the fast and hot crossing).

- Every slice at Cc of 1.6 times its largest capacitance (fingers 63, 43, 43 and 69) read 214, 199, 200 and 225 MHz/V at tt, ss and the two crossings. Its run at ff stopped in the operating point (see below).
- Every slice at Cc of twice its largest capacitance (fingers 58, 40, 40 and 64) read 222, 200, 224, 202 and 244 MHz/V at tt, ss, ff and the slow and cold and the fast and hot crossings. The division is strongest where the varactors accumulate, which is the bottom of the window, so the reach below the preset fell to 56.7 MHz in band 0 at the fast and hot crossing, short of 60.
- Placing the slices for the corners' shift (taps at 0.37, 1.08, 1.41 and 1.45 V, fingers 40, 55, 50 and 39, Cc of 2.8 to 4.2 times the largest capacitance) read 222, 196, 242, 201 and 266 MHz/V at tt, ss, ff and the two crossings, which is hardly better than the release.
- A first version of the kept layout, with 30 fingers on slice 1 and slice 3 at Cc of 1.15 times (86 fingers), read 203, 198, 193, 207 and 212 MHz/V, so ff fell below 194.
- Taps at 0.33, 0.90, 1.09 and 1.46 V with 9, 53, 30 and 100 fingers (Cc of 6.5, 3.4, 4.2 and 1.8 times) read 211, 202, 204, 205 and 225 MHz/V, but reached only 83 MHz below the preset in the preset band at the fast and hot crossing, where band 0 has about three quarters of that.

The layout that was kept divides only the slices that act above the preset and keeps the bottom of the window whole. The clamp's gate now has its own tap (clamp_gate), because the lowest tap sits below its VGS.

| slice | tap at tt (V) | fingers | coupling | Cc over largest Cv | acts |
|---|---|---|---|---|---|
| 1 | 0.10 | 16 | 0.45 pF | 7.0 | bottom of the window |
| 2 | 1.06 | 78 | 2.36 pF | 7.6 | most of the gain at the preset |
| 3 | 1.40 | 83 | 0.51 pF | 1.5 | upper half, divided down |
| 4 | 1.46 | 12 | 85 fF | 1.7 | top of the window |

The figures are from `signoff sim signoff/howvane.toml vco -j 1 --samples 0` with each point's temperature and supply given by --at (schematic).

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| kvco_mhz_per_v, release | 236 | 202 | 257 | 208 | 279 |
| kvco_mhz_per_v | 222 | 208 | 216 | 216 | 240 |
| reach_below_min_mhz, release | 70.8 | 69.3 | 69.5 | 76.3 | 66.7 |
| reach_below_min_mhz | 66.8 | 67.9 | 67.9 | 74.1 | 67.1 |
| reach_above_min_mhz, release | 77.8 | 62.5 | 92.6 | 73.1 | 89.1 |
| reach_above_min_mhz | 83.0 | 67.6 | 93.6 | 80.1 | 90.2 |
| overlap_min_pct | 49.2 | 36.6 | 58.5 | 37.5 | 60.9 |
| swing_min_v | 1.361 | 1.187 | 1.438 | 1.257 | 1.322 |
| preset band at 0.85 V, change (MHz) | 2.2 | 0.0 | 8.0 | 0.3 | 8.2 |

Every vco row that held before still holds at the three corners and both crossings. The smallest swing at ss_125C_1v71 is 1.187 V in band 0 at 0.40 V, against 1.185 V before, so the vco_swing row stays in signoff/pending. At tt every band moved up by 1.9 to 2.6 MHz at 0.85 V, and the preset band moved by at most 8 MHz at the other points, upward at ff and at the fast and hot crossing. We keep this layout.

- Two of the trial layouts stopped in the operating point of a measured run with the kit's varactor model out of range (cosh of about 800 and 1200 on slice 1), at ff in band 3 at 0.75 V and at ss in band 3 at 0.40 V. The nodesets on the offsets did not prevent it. A starting value of 0.85 V on the internal well node (p2) of every varactor let the ss run finish, and vco_core now carries it.
- Slice 2's coupling capacitors are 34 um square, so the eight coupling capacitors take about 3360 um2 against 2340 um2 before.
- Slice 2's gate settles through 15.9 k against about 2.7 pF, a time constant of 42 ns, where no slice had more than 16 ns before, and the bench's start state (1.45 times the jump) was set on the earlier slices. Plain 250 ns runs of the band deck, read from 240 to 250 ns, put the settled tank 0.3 MHz below the bench's reading in band 3 at 0.85 V at tt, 5.9 and 6.6 MHz below it in band 6 at 0.75 and 0.95 V at the fast and hot crossing (a settled gain of 236.5 against 239.9 MHz/V), and 11.2 MHz above it in band 1 at 0.85 V at the slow and cold crossing. The start state still holds the reading within about 11 MHz of the settled tank, as before.
- The model, loop, pfdcp, outbuf, calibration and ilfd benches have not been run on these slices. The varactors' load on vctrl at the preset is about 1.2 pF against 1.1 pF before, estimated from the kit's capacitance law, not measured.

## Loop runs, and why the slices were taken back

With these slices and the bandgap pump reference (doc/failures/bias-pump-supply.md) the loop bench
met every row at tt, ss and ff, and the model bench gave fc 3.02 and 3.11 MHz with 61.7 and 60.7
deg at tt and ss (3.40 MHz with 58.1 deg at ff from the loop's fit). At ff the pll_core band trial's
operating point failed until the TSPC stages were started by initial condition
(doc/failures/loop-crossing-operating-point.md), after which calibration and the loop ran. The
model bench at ff failed in its divider chain noise deck, a fault of the bandgap bias cell that
these slices do not enter, but the model bench has not run at ff with these slices and the release's
bias cell. The slices were therefore taken back before the release's CI run, and the gain spread
stands in signoff/pending (vco-gain-spread) until a CI run holds them. After that run had started,
the model bench at ff met every row with the slices, the bandgap bias and rshunt in its noise decks
(fc 3.40 MHz, 58.1 deg, doc/failures/bias-pump-supply.md). The slices are commit b62573d, taken
back by 31b9d41.

