# Loop

The loop is `pll_core` in `analog/top/pll.spice`. It connects the leaves and holds no devices of
its own beyond the estimated wire loads of the routes between blocks. The VCO tank (tankp, tankn)
carries coil_vco and feeds vco_buf and cml_buf. vco_buf drives the ILFD tail gate (inj),
coil_ilfd hangs across the ILFD outputs with its centre tap on vdd, and coil_shunt runs from lsh
to vss. ilfd_buf squares the 2.4 GHz outputs (clk2g4) for the TSPC chain
(`analog/top/divider.spice`), whose div output closes the loop through pfd, cp and lpf. The bias
cell sinks iref0 from vco_core, iref1 from vco_buf, iref2 from cml_buf and icp_ref from cp. iref3
to iref5 each end on a node of their own.

The logic's three enables are kept apart. bias_en starts the bias, which alone biases vco_buf and
through it the ILFD tail, so the ILFD free-runs with vco_en low and the trim search counts it in
the loop. vco_en starts the VCO core, and cp_en the pump, which the logic enables four logic cycles
before preset falls. preset holds the PFD in reset until then, so up and dn stay low, vctrl stays on
the preset reference, and the pump's sources are up on the first pulse after the release.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| bias_en | in | enables the bias, and with it vco_buf, the ILFD tail and the pump reference |
| vco_en | in | enables vco_core |
| cp_en | in | enables cp; rises four logic cycles before preset falls and falls as preset rises |
| preset | in | high holds vctrl and the C1 node at the preset reference's 0.85 V, and holds the PFD in reset |
| ref_in | in | 150 MHz CMOS reference |
| band0, band1, band2 | in | VCO band code, LSB first |
| trim0 to trim3 | in | ILFD trim code, LSB first |
| outp, outn | out | CML output, 100 fF per side |
| div | out | 150 MHz divider output, also the PFD's div input |
| div8 | out | 300 MHz tap for the edge counter |
| slip | out | PFD slip pulses |
| vctrl | out | control voltage, brought out for the benches |

## Wire loads

The routes between blocks carry the loads of the floorplan estimate (doc/floorplan.md) as
capacitors to vss in pll_core, as the leaves carry theirs.

| net | load (fF) |
|---|---|
| inj | 10 |
| clk2g4 | 5 |
| vctrl | 20 |
| div | 13 |
| ref_in | 20 |
| div8 | 25 |

## Calibration

`benches/calibration.py` picks the trim and band codes at the corner by the sequencer's rules
(the architecture, Calibration and lock), on short transistor runs.

- Trim search. The count is the free-running ILFD of the ilfd bench (bias on, no injection)
  counted as the edge counter would over 16 logic cycles, both edges of div8, target 128. A 4-bit
  successive approximation keeps a bit while the count is at or above the target, and the
  neighbouring code toward the target is then counted. The nearer code by the middle of each count
  (n + 0.5) is kept, and a tie keeps the first.
- In-loop check. pll_core itself runs at the chosen trim with bias_en high, vco_en and cp_en low
  and preset high. Every div8 cycle must hold eight ILFD cycles, and the count is printed beside
  the ilfd bench's. No row reads it, so only `python3 benches/calibration.py` runs it (as
  trim_count_loop), and the model and loop benches do not.
- Band search. pll_core runs with the VCO on, the pump off and preset high, at the chosen trim.
  div8 is counted over 32 logic cycles, target 256. A 3-bit successive approximation keeps a bit
  while the count is below the target, and the neighbouring band toward the target is counted. If
  the counts of the final band and its neighbour differ by fewer than two edges, the ILFD is taken
  as unlocked and the search repeats at the trim candidates +1, -1, +2 and -2. Where no candidate
  moves the count, calibration fails and so does the bench.
- Fit. Three copies of the VCO with its coil, vco_buf, cml_buf and the ILFD gate load run at 0.6,
  0.85 and 1.1 V in the chosen band. A quadratic through the three points gives the frequency,
  gain and curvature, and the frequency is moved to what pll_core gave at the preset voltage in
  the band search. The fit covers 0.6 to 1.1 V, and the bench fails where the settling run locks
  outside it. Each copy starts with vctrl, the tail gate and the varactor gates set against the
  jump that a plain start leaves on them, from the vco bench's start state at the corner
  (doc/vco.md, Bench).

Each band trial is 15.5 ns of pll_core from its operating point, with the tanks kicked near their
swing at 50 ps and div8 counted from 5 ns. The emulated count is the floor of the divider's mean
frequency times the window, where the counter in silicon reads n or n + 1 with the window's phase.
A free-running code that the trim search has run is not run again in the same bench.

The band trials keep their length although a count needs a few div8 cycles only. The fit's
frequency is moved to the kept band's trial, and after the kick the tank in pll_core still rises by
about 0.4 MHz a ns at 15 ns (tt). A trial ending at 13 ns instead of 15.5 ns would move the fit by
0.44 MHz and the lock point by 2 mV, and one from 3 to 10 ns by 1.5 MHz and 7 mV. The div8 period
is not steady yet either. Its means over 2 to 9 ns and over 5 to 15.5 ns differ by up to 0.6 %, so
counts from the two windows differ by up to three edges (band 3 at tt: 261 and 258). These figures
are the band trials of `signoff sim signoff/howvane.toml model --corner tt_27C_1v80` (schematic),
read over the shorter windows.

The band trials start vctrl, the tail gate and the varactor gates against the jump that a plain
start leaves on them, as the vco bench does, but the jump comes from a plain trial of 6 ns at band 3
on pll_core itself. Preset holds vctrl there through its 1.3 k switch, and the varactor gates jump
the other way, so the vco bench's own state would start the tank 1.8 % fast
(doc/failures/calibration-window-start.md). Run by hand from the bench's deck at tt (band 2, trim
7), the trial read 4.6849 GHz from a plain start, 4.6880 GHz from the started one and 4.6914 GHz
from 80 to 90 ns of a plain run of 100 ns. At the slow and cold crossing (band 2, trim 2) it read
4.8130 GHz from a plain start, 4.9087 GHz from the started one and 4.8950 GHz from 80 to 90 ns of a
plain run, still rising by about 0.3 MHz a ns, so the plain trial there is about 2 % low.

Calibration's runs are plain decks in `benches/decks/`: `calibration_trim.sp` and
`calibration_band.sp` (pll_core with the codes as bits, the preset voltage, vctrl's
starting offset and the stop time as .param values), `calibration_fit.sp` (the three VCO copies) and `calibration_preset.sp`
(the preset reference's operating point).

The RTL (rtl/sequencer.sv) follows the same rules by a shorter route. Its successive approximation
always ends on an odd code and folds the decision on bit 0 into the neighbour window, while the
emulation decides bit 0 in a window of its own and reuses the counts it has taken. Where the count
moves monotonically with the code, both compare the same pair of codes and keep the same one, but
on a tie of whole counts after a last trial that reads high the band search of the emulation keeps
the band below and the sequencer keeps its last trial. The emulation takes one window more only
where every trial clears its bit (it then counts code 0). Where a band trial falls outside the
ILFD's locking range the count is pulled toward the free-running ILFD and need not be monotonic,
and there the two can visit different codes.

The model bench also judges every band that the logic can keep at calibration's trim (rows
bandwidth_kept_low, bandwidth_kept_high and phase_margin_kept, which read fc_kept_min_mhz,
fc_kept_max_mhz and pm_kept_min_deg). `calibration.kept_bands` steps the sequencer's own band
search with each window reading its floor count or one more, one read a band in a path, over every
combination of the bands that the paths visit. It reuses the band trials, and a band that only a
read one edge up visits costs one more trial. A path whose last two counts differ by fewer than two
edges would take the logic on to the next trim candidate, so it is logged and keeps no band. Each
kept band other than calibration's own gets a fit of three points 0.25 V apart that bracket its
lock point inside 0.40 to 1.30 V, moved onto its own band trial, and the filter and the load on
vctrl are measured at that lock point. A band that does not reach 4.8 GHz inside that window
leaves the three figures unprinted. In the clean-clone run of `.ci/run` on commit 9d28ff6 (its
model bench is `signoff sim signoff/howvane.toml model --corner CORNER`, schematic blocks with the
ILFD core's extraction, model figures) every path keeps band 3 at tt and ff. At ss band 4 reads
258 and band 3 253, six of the eight paths keep band 3, and band 3 locks at 1.234 V with
88.8 MHz/V, so fc reads 1.24 MHz there (62.0 deg) against 3.05 MHz in band 4. The kept-band runs
took 13 CPU-s at ss and none at tt and ff.

## Loop bench

The loop bench (`benches/loop.py`, `loop_runs()`) calibrates at its corner and then makes two
runs, because the whole transistor loop from preset needs more than 30 minutes a corner to settle
(see CPU time below).

- Settling run. vco_core, coil_vco, vco_buf, cml_buf, the ILFD with its coils and buffer and the
  TSPC chain give way to one phase-domain stand-in (`oscillator_model` in
  `benches/behavioural/loop_models.spice`) with the corner's fit. bias, pfd, cp and lpf stay on
  transistors. The run starts at the operating point with preset high and cp_en low, the band and
  trim from calibration, and runs 1.0 us after release at a step of 40 ps at most.
- Transistor run. Every block is on transistors at the corner's codes, at 1/50 of the VCO cycle.
  The run starts at the operating point with the C1 node at the settling run's final vctrl, the
  pump off and both tanks kicked near their swing. vctrl, the tail gate and the varactor gates
  start against the jump that a plain run of 6 ns of the same deck leaves on them. The placement run reads the tank from
  10 ns. Where it runs more than 5 MHz from 4.8 GHz, the start moves once along the fit's slope
  and the placement runs again (vctrl_start_v). Four cycles follow with no step and four after the
  reference steps 1 ns early. A second run, equal up to the step, steps it 1 ns late.
- Reference placement. A run with no reference and the pump off gives the divider's edges, which
  the pump being off leaves unchanged. The reference then leads each divider edge by 2 ns, with
  one more edge 2 ns before the first, so the PFD ends every cycle reset whatever state its
  operating point left it in. The settling run's first edge after preset comes 1 ns before a div
  edge (a 1 ns phase error), and the transistor run's on a div edge. preset falls half-way between
  that edge and the div edge before it, and the bench fails unless up and dn are both low at that
  instant. In the settling run cp_en rises 53.3 ns earlier, as the sequencer raises it, and in the
  transistor run, whose preset stays low, with it. The stand-in oscillator carries the VCO's own
  load on vctrl, which the model bench measures by AC at the lock point with the pump unlinked.
- ref_in comes from a PWL source with 50 ps edges behind 50 ohm, and outp and outn carry 100 fF
  each. Edges are read at vdd/2 from the simulator's own points.

The runs are plain decks in `benches/decks/`. `loop_settling.sp` runs `pll_core_model` from
`benches/behavioural/loop_models.spice`, which is pll_core with oscillator_model in place of the
oscillator, the ILFD and the dividers and without the wire loads of inj and clk2g4.
`loop_transistor.sp` runs pll_core itself, and serves the placement run and both stepped runs.
Each takes the codes as bits, the release or enable time, the stop time and the starting vctrl as
.param values, and the bench adds ref_in's source, a PWL wave on the edges that it places. The
bench fails before the settling run wherever pll_core_model and pll_core differ outside the
stand-in, so a change to pll_core cannot pass unseen into the settling run.

The operating point needs three helps. Without them the kit's varactor model reports range errors
during gmin stepping, which fail the run (doc/failures/loop-operating-point.md). vctrl and the C1
node are held by initial condition (at the preset voltage, from an operating point of
the filter alone, or at the settling run's final vctrl), the PFD's hold nodes start at vdd, so it
starts reset, and the tank and ILFD nodes get node sets.

| figure | run | meaning |
|---|---|---|
| lock_error_ps | settling, counted only where the transistor run shows lock | largest ref_in to div offset over the last 32 reference cycles (measure.lock_error) |
| settle_us | settling | time after release at which the offset last entered +-100 ps |
| vctrl_release_v, release_error_mv | settling | vctrl when preset falls, and its distance from 0.85 V |
| preset_v, preset_hold_mv | settling | the preset reference's own voltage at the corner, and vctrl's distance from it at release |
| vctrl_final_v | settling | vctrl over the last reference cycle |
| vctrl_start_v | transistor | vctrl and the C1 node at the start |
| band, trim, trim_count, kvco_mhz_per_v | calibration | the codes both runs use, the trim count in the ilfd bench, and the fitted gain |
| cycles_min_up, cycles_max_up (and _down) | transistor | fewest and most tank cycles in one div cycle |
| drift_up_ps, drift_down_ps | transistor | offset change over the four cycles with no step |
| correction_up_ps, correction_down_ps | transistor | offset taken back over the four cycles after the step, beyond the drift |
| vctrl_move_up_mv, vctrl_move_down_mv | transistor | change of vctrl (mean over a cycle) after the step, less its change with no step |
| power_mw | transistor | vdd times the supply current integrated over the four cycles with no step |
| cpu_s | all | CPU time of the bench and its ngspice runs |

lock_error_ps stands only where every div cycle of both transistor runs holds exactly 32 tank
cycles, each step moves vctrl with its sign, and each takes back more offset than the unstepped
cycles drifted. Otherwise it reads one reference period (6667 ps). The responses of both runs to
their steps (offset and vctrl for each reference cycle) are what `loop_runs()` returns for the
comparison with the model.

## Results

On the release, with the bandgap preset, the band search on the settled tank and the VCO buffer's
1.3 mA sinks, the bench gave these figures in the clean-clone run of `.ci/run` on commit 9d28ff6
(its loop bench is `signoff sim signoff/howvane.toml loop --corner CORNER`, schematic blocks with
the ILFD core's extraction):

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| trim, band | 7, 3 | 2, 4 | 12, 3 |
| lock point, gain there | 0.987 V, 214.0 MHz/V | 0.656 V, 243.5 MHz/V | 0.950 V, 265.7 MHz/V |
| lock_error_ps (limit 100) | 8.8 | 39.6 | 7.6 |
| settle_us | 0.170 | 0.609 | 0.103 |
| preset_v, release_error_mv (limit 20) | 0.8549 V, 4.87 | 0.8534 V, 3.38 | 0.8510 V, 1.02 |
| preset_hold_mv | 0.022 | 0.024 | 0.011 |
| drift_up_ps, correction_up_ps, correction_down_ps | 36.0, 185.4, 141.9 | 29.6, 158.0, 113.0 | 19.2, 228.7, 181.9 |
| vctrl_move_up_mv, vctrl_move_down_mv | 378, -254 | 419, -144 | 357, -299 |
| power_mw (limit 36 at tt) | 28.89 | 25.99 | 31.36 |
| step_error_pct (limit 20) | 9.2 | 12.6 | 13.8 |
| cpu_s | 405 | 388 | 425 |

At ss the lock point lies 0.20 V below the preset, so the settling run's offset enters +-100 ps
later than at tt and ff, and lock_error_ps holds the tail of that approach. The 1.3 mA sinks of the
VCO buffer and the ILFD's larger tail current account for the rise in power_mw (25.58 mW at tt with
the earlier buffer, the failure note on the ILFD's trim neighbour). The benches of that run printed
2.2 to 2.7 times less cpu_s than in the clean-clone run of 8b8229f on another host (loop 405
against 1091 CPU-s at tt), so its cpu_s does not compare with the CPU figures further down.

`make crossings` ran the whole bench at the two crossings and at the passive crossings on this
release's cells (tree 253f8e7, schematic blocks with the ILFD core's extraction, Sweep: crossings):

| figure | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V | ss, low R and C, 125 C, 1.71 V | ff, high R and C, -40 C, 1.89 V |
|---|---|---|---|---|
| trim, band | 2, 1 | 11, 6 | 11, 3 | 3, 3 |
| lock point, gain there | 0.785 V, 213.3 MHz/V | 0.786 V, 284.8 MHz/V | 0.850 V, 189.2 MHz/V | 0.894 V, 278.7 MHz/V |
| fc_mhz, pm_deg | 2.85, 62.9 | 3.46, 57.3 | 2.46, 59.8 | 3.81, 57.4 |
| lock_error_ps (limit 100) | 23.1 | 6667 (no lock) | 5.3 | 6.1 |
| settle_us | 0.456 | 0.316 | 0.390 | 0.090 |
| preset_v, release_error_mv (limit 20) | 0.8501 V, 0.12 | 0.8564 V, 6.40 | 0.8528 V, 2.80 | 0.8514 V, 1.44 |
| preset_hold_mv | 0.030 | 0.014 | 0.022 | 0.007 |
| tank cycles a div cycle, both runs | 32 | 32 to 33 | 32 | 32 |
| drift_up_ps, correction_up_ps, correction_down_ps | 6.5, 139.5, 162.9 | 33.0, 226.9, 108.1 | 30.3, 182.5, 128.5 | 33.4, 227.3, 158.3 |
| vctrl_move_up_mv, vctrl_move_down_mv | 347, -260 | 340, -233 | 368, -251 | 357, -247 |
| power_mw | 22.45 | 29.74 | 31.34 | 24.58 |
| step_error_pct (limit 20) | 9.6 | 18.6 | 9.3 | 13.8 |
| cpu_s | 467 | 452 | 435 | 475 |

At the fast and hot crossing one div cycle after the step up held 33 tank cycles, so the ILFD
slipped once and the bench printed no lock. Every other row was met there, and the bench met every
row at the other three. The ilfd bench locks from 4.51 to 5.08 GHz at trim 11 there, and the step
moved vctrl by 340 mV, about 97 MHz, so it is the speed of the change that the ILFD does not
follow, as in the transistor run made there by hand below. fc_mhz is the fit's own figure. The
bandwidth row is judged by the model bench, which `make crossings` does not run.

The earlier runs below used the preset divider and band windows read from a plain start.

From `signoff sim signoff/howvane.toml loop --corner CORNER`, on the schematics with estimated wire
loads. lock_error_ps and settle_us come from the settling run (its VCO, ILFD and dividers are the
fitted stand-in), and the other figures from the transistor run or from calibration, as the table
above says. The leaves moved under these runs, so each column names when it ran against them.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| run, against the leaves of | 23:34 UTC | 00:12 UTC | 00:20 UTC |
| trim (counts seen) | 7 (8: 125, 4: 131, 6: 128, 7: 127) | 2 (8: 119, 4: 124, 2: 127, 3: 125) | 12 (8: 132, 12: 127, 14: 125, 13: 126) |
| trim count in pll_core, VCO off | 127 | 127 | 127 |
| band (counts seen) | 2 (4: 262, 2: 254, 3: 258) | 3 (4: 261, 2: 253, 3: 257) | 2 (4: 262, 2: 255, 3: 259) |
| fit at 0.85 V, gain | 4.778 GHz, 220.8 MHz/V | 4.839 GHz, 191.1 MHz/V | 4.783 GHz, 252.2 MHz/V |
| lock_error_ps (limit 100) | 5.6 | 84.5 | 5.6 |
| settle_us | 0.156 | 0.556 | 0.210 |
| vctrl_final_v | 0.950 | 0.661 | 0.916 |
| vctrl_release_v | 0.8506 | 0.8095 | 0.8920 |
| release_error_mv (limit 20) | 0.6 | 40.5 | 42.0 |
| preset_hold_mv | 0.5 | 1.1 | 0.1 |
| tank cycles a div cycle, both runs | 32 to 32 | 32 to 32 | 32 to 32 |
| drift_up_ps | 0.3 | 14.8 | -19.6 |
| correction_up_ps, correction_down_ps | 135.6, 126.5 | 95.7, 99.0 | 172.8, 154.5 |
| vctrl_move_up_mv, vctrl_move_down_mv | 350, -225 | 329, -148 | 325, -286 |
| power_mw (limit 36 at tt) | 25.64 | 23.28 | 27.76 |
| cpu_s | 1352 | 1127 | 1204 |

After C2's plate was cut to 0.23 pF (doc/failures/model-vctrl-load.md) the bench ran again at
the three corners with the same codes, with the model part in front
(`signoff sim signoff/howvane.toml loop --corner CORNER`, bench command `python3 benches/model.py
--loop`): lock_error_ps 11.1, 101.0 and 5.2 ps, power 25.64, 23.29 and 27.77 mW, step_error_pct
15.2, 25.5 and 17.0 %, release_error_mv 0.4, 40.5 and 41.7 mV and preset_hold_mv 0.27, 1.02 and
0.21 mV at tt, ss and ff. The ss figure came from a settling run of 0.8 us, which then became
1.0 us (Open items). The loop bench took 1245 CPU-s at tt.

With cp_en raised four logic cycles ahead of the release and preset holding the PFD in reset, the
bench ran again at tt and ss (`signoff sim signoff/howvane.toml loop --corner CORNER`, schematic,
with the codes above): lock_error_ps 7.7 and 36.1 ps, settle_us 0.136 and 0.556, preset_hold_mv
0.006 and 0.011 mV, release_error_mv 0.16 and 41.6 mV, power 25.44 and 23.18 mW, step_error_pct
11.9 and 11.6 % (the settling run 4.4 and 3.5 %) and cpu_s 1275 and 1241. The first up pulse after
release now pumps in full (doc/failures/logic-pump-wake.md). ff was not run again.

At every corner the search's trim and band put the ILFD in lock in pll_core (16 tank cycles in every
div8 cycle of the band windows, 32 in every div cycle of the transistor runs), and both steps moved
vctrl with their sign and took back several times the drift of the unstepped cycles. The tt run
was made before the PFD's hold nodes got their initial condition and with band windows of 14 ns;
the ss run before the initial condition; the ff run with the bench as it stands. The lock
transient at tt (`doc/plots/lock_transient.png`) is drawn from `signoff sim signoff/howvane.toml
loop -j 1 --samples 0 --corner tt_27C_1v80` on this release's tree, with the pump woken before
release: the offset falls from the first reference cycle and settles without undershoot, with vctrl
at 1.016 V in band 3.

At ss the lock point (0.66 V) lies 0.15 V below the preset voltage, and the settling run entered
+-100 ps only 0.556 us after release, so the last 32 cycles of its 0.8 us still hold the tail of the
approach and lock_error_ps (84.5) is that tail, not a static error. release_error_mv is 40.5 mV at
ss and 42.0 mV at ff, because the preset divider's tap is a fixed share of vdd (0.808 V at 1.71 V
and 0.892 V at 1.89 V), while vctrl stays within about 1 mV of that tap (preset_hold_mv), so the
pump holds off as it should.

With the settled starts the bench ran at both crossings on this release's tree
(`signoff sim signoff/howvane.toml loop --corner ss_125C_1v71 --at temp=-40 -j 1 --samples 0` and
`... --corner ff_n40C_1v89 --at temp=125 --at vdd=1.71 ...`, schematic). The transistor run
started from the vco bench's state there. Its placement run read the tank 46.9 MHz fast at the
settling run's lock point at the slow and cold crossing and 86.5 MHz fast at the fast and hot one,
so both moved their start.

| figure | ss_125C_1v71, -40 C | ff_n40C_1v89, 125 C, 1.71 V |
|---|---|---|
| trim, band (counts seen) | 2, 1 (4: 263, 2: 261, 1: 256, 0: 251) | 11, 6 (4: 248, 6: 256, 5: 252) |
| fit at 0.85 V, gain | 4.815 GHz, 207.6 MHz/V | 4.820 GHz, 281.2 MHz/V |
| lock_error_ps, settle_us | 20.3, 0.383 | 6667 (no lock), 0.303 |
| vctrl_final_v, vctrl_start_v | 0.779, 0.560 | 0.780, 0.477 |
| release_error_mv, preset_hold_mv | 42.8, 0.009 | 41.2, 0.006 |
| tank cycles a div cycle, both runs | 32 to 32 | 32 to 32 |
| drift_up_ps | 59.4 | 28.1 |
| correction_up_ps, correction_down_ps | 61.6, 196.6 | 11.2, 199.2 |
| vctrl_move_up_mv, vctrl_move_down_mv | 347, -236 | 317, -222 |
| power_mw | 19.33 | 25.85 |
| step_error_pct | 26.8 | 37.5 |
| cpu_s | 1439 | 1165 |

The ILFD held lock through both steps at both crossings, and the one-cycle slip of the earlier fast
and hot run did not recur. At the slow and cold crossing the loop shows lock, but the step up took
back only 2 ps more than the drift. At the fast and hot one it took back less than the drift, so
the bench printed no lock. The tank in both transistor runs kept slowing while the loop ran (at
the fast and hot crossing from 4.814 GHz at 10 ns to 4.772 GHz at 35 ns with vctrl near 0.45 V),
so a step up had to outrun that drift and a step down was helped by it. The vco bench's state
suits vctrl fed through R1 from a held source with a 10 mV start. The transistor run kicks its
tank with 1.2 pC instead, and so does the oscillator fit, which read 70 and 107 MHz above the
band trials at the two crossings where the model bench's VCO runs (10 mV start) read within 0.1
and 0.5 % of them. The transistor run now takes its jump from a plain run of its own deck of 6 ns
at the start (doc/failures/calibration-window-start.md).

With that start the transistor run alone was run again at the fast and hot crossing, by hand from
the bench's functions with the codes and the 0.780 V lock point above. Its placement run read
4.7955 GHz at 0.780 V, so the start stayed, and the tank held 4.787 to 4.796 GHz over the
unstepped cycles. Both steps were now taken back well beyond the drift (227 and 106 ps against
35 ps, vctrl moving 339 and -234 mV), but the div cycle right after the step up held 33 tank
cycles. The pump's first pulse after the step lifted vctrl from 0.743 to 0.898 V (cycle means)
and the VCO by about 45 MHz within that cycle, and the ILFD slipped once, as in the earlier run
there. The frequency stays well inside the lock range that the ilfd bench finds at trim 11 (4.55 to
5.03 GHz), so it is the speed of the change that the ILFD does not follow. The bench prints no
lock there (power_mw 26.66).

At tt the whole bench ran with the transistor run still started from the vco bench's state
(`signoff sim signoff/howvane.toml loop --corner tt_27C_1v80 -j 1 --samples 0`). Calibration kept
trim 7 and band 3 (band counts 259, 249 and 254 against 258, 249 and 254 before), the fit read
4.7703 GHz and 232.4 MHz/V at 0.85 V against 4.7659 GHz and 218.3 MHz/V, and the lock point moved
from 1.015 to 0.983 V. The settling run settled 0.170 us after release (0.210 us before). The
placement run read 4.8776 GHz at 0.982 V and moved the start to 0.621 V, where the tank slowed as
at the crossings, so the step up took back 76 ps against 119 ps of drift and the bench printed no
lock (lock_error_ps 6667 against 8.8 ps before, step_error_pct 28.6 against 10.7 %).
With the transistor run's own start, its transistor run alone at tt (the same codes and the
0.982 V lock point, by hand from the bench's functions) read 4.7970 GHz in its placement run and
kept its start. Both steps were taken back beyond the 37 ps drift (correction_up_ps 185.6,
correction_down_ps 141.0, vctrl moving 375 and -256 mV), every div cycle held 32 tank cycles, and
the run showed lock (power_mw 25.58). At the slow and cold crossing the placement read 4.8037 GHz
at 0.779 V and kept its start too; its stepped runs had not finished when this was written.

The loop bench's runs became plain decks with this release. In a frozen copy of the tree at tt
(`signoff sim signoff/howvane.toml loop --corner tt_27C_1v80`, schematic) every count, code and
model figure stayed the same to the six digits printed, and the loop figures moved by what the
runs' numerics allow: lock_error_ps from 3.67 to 4.79 ps, vctrl_final_v from 0.9338 to 0.9327 V,
step_error_pct from 15.18 to 15.12 %, power_mw from 25.752 to 25.753 mW, preset_hold_mv from 0.27
to 0.24 mV and release_error_mv from 0.42 to 0.39 mV. The old bench with its release time rounded
to six digits (a few femtoseconds) printed 5.55 ps, 0.9331 V, 15.05 % and 25.752 mW, so the
settling run's last offsets move by a picosecond or two and its final vctrl by a millivolt with
the solver's path alone.

## CPU time

The whole loop on transistors was timed from its operating point, with both tanks kicked near
their swing, the filter nodes held at a lock value and the dividers running from their DC state
(tt_27C_1v80, 20 ns, a machine with no other load). The operating point takes about 10 s.

| maximum step | CPU per ns of loop time | VCO frequency |
|---|---|---|
| 1/50 of the VCO cycle (4.17 ps) | 3.3 s | 4.7588 GHz |
| 1/25 of the VCO cycle (8.33 ps) | 2.1 s | 4.7423 GHz |

The coarser step moves the VCO 16.5 MHz (0.35 %), about 70 mV of vctrl, so the runs keep 1/50 of
the cycle. From the operating point the ILFD locks within 5 ns and div runs from about 7 ns, so
release can come at about 15 ns instead of 140 ns. Release to settled (0.16 to 0.56 us in the
settling runs above) plus the 32 cycles that lock_error_ps reads is 0.39 to 0.79 us, or 21 to 43
minutes a corner on an idle machine and up to about 70 minutes with the machine loaded as in CI
(4 to 5.5 CPU seconds a ns were seen in the transistor runs of the bench runs above). At ss that
is over the 30 minutes that allow two runs, and at every corner over the bench's share of CI, so
the bench keeps the settling and transistor runs.

For the settling run a step limit of 40 ps against 20 ps took the CPU time from 498 s to 341 s
(1.5 us, tt) and moved lock_error_ps from 5.1 to 7.1 ps, settle_us from 0.350 to 0.356 and the
final vctrl by 0.6 mV, so it runs at 40 ps.

The bench took 1352, 1127 and 1204 CPU seconds at tt, ss and ff (runs above), on a machine shared
with other runs, against the 20 minutes (1200 s) a corner that CI allows it. By the times of its
ngspice runs the parts at ss were:

| part | s |
|---|---|
| trim search, four free-running ILFD runs | 52 |
| band search, three pll_core runs | 205 |
| oscillator fit | 51 |
| trim count in pll_core | 43 |
| settling run, both passes | 177 |
| transistor runs: placement, step up, step down | 86, 294, 229 |

The bench is the model bench's script run with `--loop`. It makes the model bench's block runs and
fit, but neither the jitter estimate (the ISF transient, the pulse overlap and the .noise sweeps)
nor the lock time, which no loop row reads, and not the in-loop trim count. Its placement run stops
0.5 ns after the first divider cycle from 10 ns instead of 3 ns, which leaves the placed edges as
they were. In a frozen copy of the tree at tt (`signoff sim signoff/howvane.toml loop --corner
tt_27C_1v80`, schematic) the bench took 1937 CPU-s before these cuts and 1527 CPU-s after them. By
the times of its runs:

| part | before (s) | after (s) |
|---|---|---|
| trim search, band search, oscillator fit | 58, 265, 49 | 50, 226, 44 |
| trim count in pll_core | 55 | not run |
| VCO in three bands; filter, load and pump current; ILFD trims 0, 7 and 15 | 46; 41; 41 | 29; 30; 17 (7 from the trim search) |
| ILFD lock edges, eleven runs | 305 | 186 |
| ISF transient, pulse overlap and .noise sweeps; lock time | 134; 15 | not run |
| settling run, both passes | 253 | 238 |
| transistor runs: placement, step up, step down | 110, 324, 298 | 87, 318, 307 |

The same eleven lock-edge runs took 305 and 186 s, so the machine's load alone moves these times by
a third. The runs that the bench no longer makes account for about 230 s.

The bench now takes the ILFD rows' lock edges in place of the eleven lock-edge runs, and checks
that no model response reaches them (Phase-domain model, Fitting at a corner). The settled starts
add a plain run of the vco bench's deck, a plain band trial of 6 ns and a plain transistor run of
6 ns, and a second placement run where the transistor run starts off lock. At tt
(`signoff sim signoff/howvane.toml loop --corner tt_27C_1v80 -j 1 --samples 0`, on a shared
machine) the bench took 1246 CPU-s before and 1285 CPU-s after, the latter with the transistor
run still started from the vco bench's state and so with a second placement run. By the times of
their runs:

| part | before (s) | after (s) |
|---|---|---|
| trim search; start runs | 40; none | 40; 64 |
| band search, oscillator fit | 219, 36 | 234, 49 |
| VCO in three bands; filter, load and pump current; ILFD trims 0 and 15 | 29; 31; 20 | 24; 30; 18 |
| ILFD lock edges, eleven runs | 189 | not run |
| settling run, both passes | 193 | 176 |
| transistor runs: placement, step up, step down | 60, 245, 298 | 70 + 77, 261, 278 |

The band trials keep 15.5 ns. A div8 count needs three div8 edges after 5 ns (at about 7, 10 and
13.4 ns at tt), and a window from 3 ns moves the count by up to three edges, as above.

## Behavioural loop

`benches/behavioural/loop_models.spice` holds a stand-in with the ports of each leaf. The bench
runs any set of them in place of the leaves (`--models`, or LOOP_MODELS for the loop_behavioural
bench) in one settling run from preset at band 4 and trim 6, the rest as transistors. This is not
a product figure. With every leaf a stand-in the loop has its intended values: Kvco 2 pi x
220 MHz/V at 4.8 GHz and 0.85 V, Icp 310 uA, R1 9.3 k, C1 25.7 pF and C2 1.33 pF, at 1/50 of the
VCO cycle. The flip-flops of the dividers are B-source latches, and those of the PFD are XSPICE
digital models. The run is `benches/decks/loop_behavioural.sp`, on a copy of pll_core and the
divider with the named cells renamed to their stand-ins, which the bench writes into the run
folder as `loop_hierarchy.spice`. With every leaf a stand-in (`signoff sim signoff/howvane.toml
loop_behavioural --corner tt_27C_1v80`) the loop settled 0.30 us after release, with lock_error_ps
of 17.6. In a frozen copy of this release's tree the same run printed lock_error_ps 5.16 ps,
settle_us 0.303 and vctrl_final_v 0.8499 V from the plain deck, against 5.19 ps, 0.303 and
0.8496 V from the bench before it (201 and 202 CPU-s).

## Open items

- With C2's plate cut to 0.23 pF and the settling run at 0.8 us, ss_125C_1v71 entered +-100 ps
  0.596 us after release and lock_error_ps read 101.0 ps, the tail of the approach
  (`signoff sim signoff/howvane.toml loop --corner ss_125C_1v71`). The run now lasts 1.0 us, so
  the last 32 cycles start about 0.2 us after the offset has settled.
- release_error_mv missed 20 mV at ss_125C_1v71 (40.5 mV) and ff_n40C_1v89 (42.0 mV) while the
  preset came from a divider across vdd. The bandgap preset of the release holds it within 5 mV
  (doc/failures/lpf-preset-bandgap.md).
- The emulated band count comes from two or three div8 cycles of a 15.5 ns run, where the edge
  counter sees 32 logic cycles. Where the ILFD is pulled rather than locked, the count of so short
  a run is rougher than the counter's.
- At the fast and hot crossing at low supply the ILFD slips one cycle after the 1 ns step up,
  where one pump pulse moves the VCO by about 45 MHz within a reference cycle (Icp 313 uA, Kvco
  285 MHz/V, C2 with its load 1.58 pF, the highest kick of the corners). Either the ILFD must follow
  such a step there (more injection or a wider locking bandwidth at trim 11), or the kick per pulse
  must be smaller (C2 larger against Icp x Kvco at that crossing).
- The oscillator fit's copies are kicked with 1.2 pC and start from the vco bench's state, and at
  the crossings they read 70 and 107 MHz above the band trials. The anchor removes the offset but
  not any error in the fit's slope.
- At the fast and hot crossing the preset switches leak about 0.4 uA into vctrl
  (doc/failures/model-filter-leak.md).
- Every run above had C2's plate at 1.03 pF. The plate in analog/lpf.spice is now 0.23 pF, sized
  from the vctrl load that the model bench measures, and the loop bench has not run with it.
- step_error_pct, the comparison with the model, is made by the model bench from `loop_runs()`.
