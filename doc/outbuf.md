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

We find the lock point without running calibration itself:

1. The preset voltage is the filter's preset divider at the corner (`calibration_preset.sp`).
2. The band search is the sequencer's successive approximation, with each band window's count
   taken from the tank frequency at the preset voltage (div8 is the tank over 16, counted over 32
   logic cycles against 256). Each trial is the vco bench's run: 50 steps a cycle, 6 ns, read from
   3 to 6 ns.
3. In the kept band, a quadratic through the preset and two more points gives the control voltage
   of 4.8 GHz and the gain there.

This is cheaper than `calibration.codes()` by the trim search and the pll_core band windows, but
it is not the same search. pll_core read about 1 % faster in the model bench's band windows (band 3
at tt: 258 counts there, 255 in a run of this deck outside sign-off over the same 5 to 15.5 ns), so the bench keeps band 3 at tt and
band 4 at ff where calibration keeps band 2. The tank also drifts upward for well over 50 ns after
it starts, so both searches sit below the settled tank (doc/failures/vco-start-drift.md).

The output figures moved by 0.4 % or less between the 6 ns and the 55 ns window of one 60 ns run
at tt. Pushing hardly depends on the lock point at tt: at calibration's (band 2, 0.933 V, where the
loop bench's settling run ends) the bench's pushing runs, made outside sign-off, read -176.6 MHz/V
against -178.7 MHz/V at the bench's own. The gain at the lock point is the bench's, 210.5 MHz/V at
tt, where the model bench's parameter set has 208.6 MHz/V.

The output run is 10.5 ns at 200 steps a cycle, read from 6 ns (20 cycles):

- duty_pct: the share of each rise-to-rise cycle in which outp is above outn;
- swing_mv: the differential peak-to-peak, the mean over the whole cycles;
- crossing_v: the common-mode level where outp and outn cross, the mean over both edges.

The tank must hold at least 0.3 V differential peak and the output 50 mV, each changing by less
than 5 % between the first and last quarter of the window, and the tank must run within 0.5 % of
4.8 GHz. Otherwise the bench exits with an error and prints no figure.

A mismatch sample (SIGNOFF_SEED set) finds its own lock point and makes the output run only. The
duty cycle row reads these samples at ss_125C_1v71.

## Supply ripple

The ripple is 20 mV of amplitude (40 mV peak-to-peak) at 1 MHz on every supply, bias and buffers
included. ripple_jitter_ps is the peak-to-peak output edge-time error, as periodic jitter is
usually given, and ripple_jitter_rms_ps (the amplitude over sqrt(2)) is printed beside it. A
supply A cos(wt) gives three parts, added as phasors:

| part | run | edge-time error |
|---|---|---|
| VCO pushing | push_low, push_high: the deck at vdd -+ 20 mV, 50 steps a cycle, tank read from 25 to 30 ns | pushing A / (w f0), times the loop's error transfer 1/(1+G) |
| output buffer | supply_low, supply_high: the output run at vdd -+ 20 mV | delay from the tank's crossings to the output's, its change with vdd times A |
| VCO buffer | the same runs, tank to inj at inj's mean | its delay change times A, through G/(1+G) with the opposite sign |

G is the model's open loop (`model/loop.py`) with Icp from the pump's charge runs
(`pfdcp.pump_current`), R1, C1 and the C2 plate from the filter's admittance, the load on vctrl
from its admittance at the lock point (both from the model bench's functions and decks), and Kvco
from the bench's own lock-point fit. The delays are static, at vdd -+ 20 mV. The buffers' bias
networks settle within a few ns, so they follow a 1 MHz ripple. The tank's tail and varactor bias
take tens of ns, which is why pushing is read late.

Not in the figure: the delay of the ILFD, the TSPC chain and the PFD with the supply, which the
loop passes to the output below fc as it does the VCO buffer's, and the ripple on the pump, the
filter and the bias of the pump.

## Figures

In the clean-clone run of `.ci/run` on this release, with the VCO's larger band bank, the bench kept
bands 4, 4 and 5 at tt, ss and ff (lock points 0.958, 0.846 and 0.809 V) and printed duty 49.98,
49.95 and 50.00 %, swing 539, 639 and 445 mV, crossing point 1.695, 1.584 and 1.802 V and
ripple_jitter 80.8, 165.6 and 48.3 ps peak-to-peak, with 49.40 to 50.19 % over the ten samples at
ss. The tables below are the earlier runs on the first bank, with their parts.

From `signoff sim signoff/howvane.toml outbuf -j 1 --samples 0 --corner CORNER` (schematic cells)
and, for the samples, `signoff sim signoff/howvane.toml outbuf -j 1 --samples 10 --corner
ss_125C_1v71`.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | row |
|---|---|---|---|---|
| band, lock point (V) | 3, 0.977 | 3, 0.884 | 4, 0.845 | |
| tank in the output run (GHz) | 4.812 | 4.807 | 4.819 | |
| duty_pct (%) | 49.98 | 49.95 | 50.00 | |
| duty_pct, 10 samples at ss (%) | | 49.40 to 50.20, sigma 0.29 | | duty_cycle_stretch, 48 to 52 |
| swing_mv (mV) | 539 | 639 | 445 | output_swing, at least 400 |
| swing_mv, 10 samples at ss (mV) | | 530 to 665 | | |
| crossing_v (V) | 1.695 | 1.584 | 1.802 | output_crossing, at least 1.2 |
| output buffer delay (ps) | 30.6 | 38.7 | 23.2 | |
| ripple_jitter_ps, peak-to-peak (ps) | 81.3 | 165.1 | 49.8 | ripple_jitter, reported |
| ripple_jitter_rms_ps (ps) | 28.7 | 58.4 | 17.6 | |

The ripple budget by part, peak-to-peak:

| part | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| pushing (MHz/V) | -178.7 | -312.8 | -156.8 |
| free-running VCO (ps) | 237.0 | 414.9 | 208.0 |
| error transfer at 1 MHz (dB) | -9.3 | -8.0 | -12.4 |
| fc, phase margin of G | 2.88 MHz, 61.7 deg | 2.59 MHz, 63.9 deg | 3.61 MHz, 57.4 deg |
| VCO part (ps) | 81.3 | 165.2 | 49.8 |
| output buffer (ps/mV, ps) | -0.0045, 0.18 | -0.0060, 0.24 | -0.0037, 0.15 |
| VCO buffer through G/(1+G) (ps) | 0.20 | 0.18 | 0.17 |
| total (ps) | 81.3 | 165.1 | 49.8 |

The VCO's pushing sets the figure. 1 MHz lies inside the loop's bandwidth, but a type-2 loop takes
off only 8 to 12 dB there, and the buffers add a few tenths of a picosecond. A smaller figure needs
a VCO supply of its own or less pushing, not a change in the output path.

CPU time of each run (cpu_s), with other benches running beside it: 254 s at tt, 225 s at ss and
268 s at ff, and 65 to 71 s for each mismatch sample (34 to 64 s in an earlier run of the same
samples on a quieter machine).
