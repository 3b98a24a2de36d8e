# Output path

The CML buffer (`analog/cml_buf.spice`, instance xcml of pll_core) takes both tank sides through
130 fF coupling capacitors, biased at 1.12 V, and drives the serializer's clock load of 100 fF per
side in two stages: 0.9 mA into 450 ohm loads, then 2 mA into 125 ohm loads. Its tails are mirrored
from iref_cml, one of the bias cell's 25 uA sinks. The plan asks for 400 mV differential
peak-to-peak at 4.8 GHz.

## outbuf bench

The bench (`benches/outbuf.py`) runs one plain deck, `benches/decks/outbuf_output.sp`: the bias
cell, vco_core with its coil, vco_buf with its inj output on a copy of the ILFD's tail device and
the 10 fF inj route of pll_core, and cml_buf into two 100 fF MIM capacitors. vctrl is set through
R1 (9.3 k) with the C2 plate on it, as the filter presents it between pump pulses. The band bits,
vctrl, the supply of every source, the time step and the stop time are .param lines. Before the
first run the bench compares the tail copy and the route with ilfd_core and pll_core.

Every run of the deck starts from the vco bench's start state at its own supply (VCO, output
buffer and bias, Results): vctrl, the tail gate and the varactor gates are set against the jump
that a plain start leaves on them, and the tank reads as the settled one from 3 ns. On the chip
the VCO runs for microseconds before the band search, so the settled tank is the one that
calibration and the loop see. At tt in band 3 at 0.967 V the tank read 4.7996 GHz from 3 to 6 ns
after the start state and held within 1.3 MHz up to 30 ns. A plain 200 ns run there read 4.7145
GHz from 3 to 6 ns, 4.7875 GHz from 50 to 60 ns and 4.7990 GHz from 190 to 200 ns. At ss in band
4 at 0.620 V the two readings were 4.8000 GHz from the start state and 4.7978 GHz at 190 to 200 ns,
which moves the lock point by about 10 mV.

We find the lock point without running calibration itself:

1. The preset voltage is the filter's preset reference at the corner (`calibration_preset.sp`).
2. The band search follows the sequencer (Calibration and lock logic, Sequence). A 3-bit
   successive approximation keeps a trial bit while the count is below 256, and the neighbour of
   the last trial toward the target (the band below, from band 7) is counted next. Of the two, the
   whole count nearer 256 is kept, and the last trial on a tie. Each count is taken from the tank
   frequency at the preset voltage, with div8 as the tank over 16, both edges counted over 32
   logic cycles. Each trial is the vco bench's run, 6 ns at 50 steps a cycle, read from 3 to 6 ns.
   If the last two counts differ by less than two edges, the bench fails.
3. In the kept band, a quadratic through the preset and two more points gives the control voltage
   of 4.8 GHz and the gain there.

| corner | counts of bands 2, 3, 4 | band | lock point (V) | gain (MHz/V) | calibration on pll_core |
|---|---|---|---|---|---|
| tt_27C_1v80 | 250, 254, 259 | 3 | 0.967 | 231.2 | 3 |
| ss_125C_1v71 | 248, 253, 258 | 4 | 0.620 | 209.7 | 4 |
| ff_n40C_1v89 | 251, 255, 259 | 3 | 0.946 | 263.2 | 3 |

The last column is the band that `calibration.codes()` kept in the clean-clone run, from plain
starts of pll_core. Note that `calibration.successive_approximation` compares the middles of the
band counts (n + 0.5), as the sequencer does only in its trim search. The two rules part at ss,
where 253 and 258 tie by their middles and the middle rule would keep band 3 (near 1.08 V at band
4's gain). The plain starts that this bench used before kept bands 4, 4 and 5 (failure note
outbuf-lock-point).

The output run is 10.5 ns at 100 steps a cycle, read from 6 ns (20 cycles), when the buffer's
input coupling (2.7 ns) has settled:

- duty_pct: the share of each rise-to-rise cycle in which outp is above outn;
- swing_mv: the differential peak-to-peak, the mean over the whole cycles;
- crossing_v: the common-mode level where outp and outn cross, the mean over both edges.

At tt a run at 200 steps a cycle gave the same duty, swing and crossing point within 0.001
points, 0.05 mV and 0.04 mV, and the output buffer's delay within 0.02 ps. Between the 6 to 8.5 ns
and the 6 to 10.5 ns window the duty moved by 0.008 points and the swing by 0.6 mV.

The tank must hold at least 0.3 V differential peak and the output 50 mV, each changing by less
than 5 % between the first and last quarter of the window, and the tank must run within 0.5 % of
4.8 GHz. Otherwise the bench exits with an error and prints no figure.

A mismatch sample (SIGNOFF_SEED set) needs its duty cycle alone. It runs the band search, takes
its lock point on the line through the preset and the second point, and makes one output run of
8.5 ns read from 6 ns, with the same checks. The duty cycle row reads these samples at
ss_125C_1v71.

## Supply ripple

The ripple is 20 mV of amplitude (40 mV peak-to-peak) at 1 MHz on every supply, bias and buffers
included. ripple_jitter_ps is the peak-to-peak output edge-time error, as periodic jitter is
usually given, and ripple_jitter_rms_ps (the amplitude over sqrt(2)) is printed beside it. A
supply A cos(wt) gives three parts, added as phasors:

| part | reading | edge-time error |
|---|---|---|
| VCO pushing | tank from 25 to 30 ns | pushing A / (w f0), times the loop's error transfer 1/(1+G) |
| output buffer | delay from the tank's crossings to the output's, 6 to 10.5 ns | its change with vdd times A |
| VCO buffer | delay from the tank to inj at inj's mean, 6 to 10.5 ns | its change times A, through G/(1+G) with the opposite sign |

Each part comes from the same two runs, supply_low and supply_high: the deck at vdd -+ 20 mV,
each from the start state at its own supply, 30 ns at 100 steps a cycle.

G is the model's open loop (`model/loop.py`) with Icp from the pump's charge runs
(`pfdcp.pump_current`), R1, C1 and the C2 plate from the filter's admittance, the load on vctrl
from its admittance at the lock point (both from the model bench's functions and decks), and Kvco
from the bench's own lock-point fit. The delays are static, at vdd -+ 20 mV. The buffers' bias
networks settle within a few ns, so they follow a 1 MHz ripple.

Pushing is still read late. From the start state each supply's tank drifts by 1 to 2 MHz over
the first 30 ns, a large share of the 7 MHz between the two supplies. At tt in band 3 at 0.967 V
the pushing read -161 MHz/V from 3 to 8 ns, -172 from 10 to 15 ns, -178 from 20 to 25 ns and
-180 from 25 to 30 ns, at 50 steps a cycle. At 100 steps the 25 to 30 ns reading is -184 MHz/V,
and from 6 to 10.5 ns 100 and 200 steps agreed within 0.2 MHz/V.

Not in the figure: the delay of the ILFD, the TSPC chain and the PFD with the supply, which the
loop passes to the output below fc as it does the VCO buffer's, and the ripple on the pump, the
filter and the bias of the pump.

## Figures

From `signoff sim signoff/howvane.toml outbuf -j 1 --samples 0 --corner CORNER` (schematic cells)
and, for the samples, `signoff sim signoff/howvane.toml outbuf -j 1 --samples 10 --corner
ss_125C_1v71`.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | row |
|---|---|---|---|---|
| band, lock point (V) | 3, 0.967 | 4, 0.620 | 3, 0.946 | |
| tank in the output run (GHz) | 4.801 | 4.803 | 4.801 | |
| duty_pct (%) | 49.97 | 49.93 | 49.99 | |
| duty_pct, 10 samples at ss (%) | | 49.36 to 50.17, sigma 0.29 | | duty_cycle_stretch, 48 to 52 |
| swing_mv (mV) | 538 | 637 | 443 | output_swing, at least 400 |
| swing_mv, 10 samples at ss (mV) | | 530 to 665 | | |
| crossing_v (V) | 1.695 | 1.584 | 1.802 | output_crossing, at least 1.2 |
| output buffer delay (ps) | 30.7 | 38.7 | 23.3 | |
| ripple_jitter_ps, peak-to-peak (ps) | 75.5 | 130.5 | 65.1 | ripple_jitter, reported |
| ripple_jitter_rms_ps (ps) | 26.7 | 46.1 | 23.0 | |

The ripple budget by part, peak-to-peak:

| part | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| pushing (MHz/V) | -183.8 | -254.3 | -207.0 |
| free-running VCO (ps) | 243.7 | 337.2 | 274.6 |
| error transfer at 1 MHz (dB) | -10.2 | -8.2 | -12.5 |
| fc, phase margin of G | 3.13 MHz, 61.4 deg | 2.65 MHz, 62.4 deg | 3.65 MHz, 57.9 deg |
| VCO part (ps) | 75.5 | 130.6 | 65.1 |
| output buffer (ps/mV, ps) | -0.0044, 0.18 | -0.0062, 0.25 | -0.0035, 0.14 |
| VCO buffer through G/(1+G) (ps) | 0.18 | 0.18 | 0.24 |
| total (ps) | 75.5 | 130.5 | 65.1 |

The VCO's pushing sets the figure. 1 MHz lies inside the loop's bandwidth, but a type-2 loop takes
off only 8 to 13 dB there, and the buffers add a few tenths of a picosecond. A smaller figure needs
a VCO supply of its own or less pushing, not a change in the output path.

With plain starts the bench had kept bands 4, 4 and 5 (lock points 0.958, 0.846 and 0.809 V) and
printed ripple_jitter 80.8, 165.6 and 48.3 ps from pushing of -186, -327 and -151 MHz/V. Duty,
swing and crossing point moved by 0.02 points, 2 mV and 1 mV or less.

CPU time of each run (cpu_s), with other benches running beside it: 203 s at tt, 167 s at ss and
207 s at ff, and 41 to 49 s for each mismatch sample (457 s for the ten). In runs on the same
machine the bench with plain starts took 234 s at tt, 193 s at ss and 51 to 71 s a sample (619 s
for the ten).
