# Phase-domain model

The model in `model/` is NumPy and SciPy. It holds the linear loop that gives the bandwidth and
phase-margin rows, a plant stepped one reference period at a time that the logic's bench and the
lock-time run close around the RTL, the response to a reference phase step that is compared with
the transistor loop, and the noise transfers behind the jitter estimate. The model bench
(`benches/model.py`) fits it at each corner from block runs that it makes there.

| module | contents |
|---|---|
| model/loop.py | open-loop gain, fc, phase margin, closed-loop bandwidth, zero and pole |
| model/plant.py | the plant: VCO bands, ILFD lock and free-running, divider chain, PFD with slip, pump and filter |
| model/response.py | the response to a reference phase step, and step_error_pct |
| model/noise.py | the noise transfer of each source, the VCO's phase noise from its ISF, the reference's profile, rms jitter |
| model/parameters.py | the parameter set: its keys, and load and validate, which fail on a missing or garbled key |

## Loop

The open-loop gain is

    G(s) = Icp Kvco Z(s) exp(-s T/2) / (2 pi N s)

with Kvco in rad/s/V (2 pi times the Hz/V that the benches measure), T the reference period and
Z(s) the filter seen by the pump, R1 in series with C1, shunted by C2:

    Z(s) = (R1 + 1/(s C1)) || 1/(s C2)

C2 holds the filter's plate and the load on vctrl (varactor, pump output and route). fc is where
|G| falls through one. The phase margin is 180 deg plus the angle of G at fc, so the PFD's
half-period sampling delay, 3.6 deg at 3 MHz, is inside it. The closed-loop -3 dB bandwidth is
where |N G/(1 + G)| falls to N/sqrt(2), and is printed beside fc. With the plan's figures (N 32,
Icp 310 uA, Kvco 220 MHz/V, R1 9.3 k, C1 25.7 pF, C2 1.33 pF) the model gives fc 3.00 MHz,
61.4 deg and a bandwidth of 4.82 MHz, which the tests hold.

## Fitting at a corner

The bench measures every block at its corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and
writes the parameter set to `model_parameters.json` in its run folder. `tests/cases/corner_tt.json`,
`corner_ss.json` and `corner_ff.json` are those files from the runs named in their `run` key.

| parameter | block run | reading |
|---|---|---|
| band, trim | `calibration.codes()` on pll_core at the corner | as the sequencer picks them |
| Kvco at lock, lock point | calibration's VCO fit in the lock band (0.6, 0.85 and 1.1 V), moved to pll_core | slope of the quadratic where it reaches 4.8 GHz |
| vco_hz, kvco_hz_per_v | VCO with its bias, buffers and loads at 0.85 V in bands 0, 7 and the lock band, started from the vco bench's start state | 1/f^2 linear in the band code, moved with the lock band onto calibration's fit; gains scaled as f^3 |
| icp_a | `pfdcp.pump_current()`: net charge with div 100 ps late and 100 ps early | charge over offset |
| r1_ohm, c1_f, C2 plate | AC admittance of lpf at vctrl, preset low | least squares on log\|Y\| and its angle from 10 kHz to 20 MHz, with a shunt conductance beside them that the loop leaves out |
| load on vctrl | AC at the lock point: vco_core with its coil, buffers and loads, and cp with up and dn idle | mean capacitance over 0.3 to 30 MHz, plus the route of pll_core |
| ilfd_free_hz | `ilfd.free_running()` at trims 0, 7 and 15, where the trim search has not run them | 1/f^2 linear in the trim code (a binary MIM bank) |
| ilfd_lock_low, ilfd_lock_high | `ilfd.lock_edges()` at the calibrated trim; in the loop bench the ILFD rows' 4.62 and 4.98 GHz | edges over twice the free-running frequency there |
| kvco2_hz_per_v2, v_gain | calibration's VCO fit in the lock band, moved to pll_core | the quadratic's curvature in the lock band (0 elsewhere), and the lock point |

A VCO frequency is read only from a tank that holds its swing (at least 0.3 V peak, changing by
under 10 % across the window), so a dying oscillator fails the bench. The bands at 0.85 V must lie
on the 1/f^2 line within 0.5 %, the lock band must reach 4.8 GHz inside its fit, and the filter fit
must describe the admittance within 5 %; otherwise the bench fails. Where the divider hierarchy needs
a leaf that is not in the bench's cell list (div_buf), its schematic is included from analog/ and
the log says so.

The bench's own runs are plain decks in `benches/decks/`, each with a title, a .param line for each
value that the bench sets (band or trim bits, vctrl, stop time, the tank's hold points) and a
.control block that writes its table with wrdata. The bench adds signoff's header and the cells.

| deck | run |
|---|---|
| model_vco.sp | the VCO with its bias, buffers and loads, tuned through 9.3 k at 0.85 V; with the tuning resistor at 1 ohm and a PWL of charge kicks added, the ISF run |
| model_filter.sp, model_load.sp | the admittances of lpf and of vctrl's load |
| model_overlap.sp | up and dn pulses in lock, from the pump bench's circuit |
| model_pump_noise.sp, model_pfd_noise.sp, model_filter_noise.sp, model_chain_noise.sp | the .noise sweeps of the pump, the PFD's edges, the filter and the divider path |
| model_tank_white.sp, model_tank_low.sp | the tank's noise current at eight points of its cycle, with and without the coil |

model_vco.sp, model_load.sp and the tank decks carry a copy of the ILFD's tail device as inj's
load, and several decks carry routes of pll_core. Before each run the bench compares these copies
with analog/ilfd_core.spice and analog/top/pll.spice and fails on a difference.

`python3 benches/model.py --loop` (the loop bench) makes the same block runs and fit, and then the
loop bench's runs and the comparison. No loop row reads the jitter estimate or the lock time, so
it makes neither. Only the lock time reads the ILFD's lock edges, so the loop bench takes the ILFD
rows' edges (4.62 and 4.98 GHz, which the ilfd bench holds at every corner) in place of the
search. It then runs every model response again with the lock range opened to 0.5 to 2, and
searches the edges and compares again if any response changes, that is, where the model's VCO
leaves the rows' range during a step.

## Plant

`Plant(parameters, seed)` advances one reference period a call. The seed sets the starting phase of
the divider chain. Inside the period the filter is solved exactly for a constant pump current
(the charge on C1 and C2 and the drop across R1), in 32 steps, and split at every event: the
reference edge, each divider edge, and the time at which a pump pulse reaches 0.5 ns.

- The VCO runs at vco_hz[band] + kvco_hz_per_v[band] (vctrl - v_preset), bent in the lock band by
  its curvature about v_gain (Phase step), plus the offset that a test may set. The fit's line is carried across the control window (0.40 to 1.30 V), which the
  vco bench shows every band tuning over, and held flat beyond it. vctrl itself cannot leave the
  supply.
- The ILFD divides the VCO by two while f_vco / (2 ilfd_free_hz[trim]) lies inside the locking
  range, and free-runs at ilfd_free_hz[trim] with vco_en low. Outside the range it is pulled, by
  Adler's relation: its mean output is half the injection less the beat sqrt(d^2 - w^2), with d
  the distance of half the injection from the centre of the locking range and w the half-width,
  so the count lies on the side of the injection (doc/failures/model-plant-pulling.md).
- div8 toggles every four ILFD cycles and div rises on every fourth toggle, as the TSPC chain does.
  A stopped divider holds both.
- The PFD is the three-state machine: a reference edge raises up (or ends dn), a divider edge raises
  dn (or ends up). The pump drives ±Icp only with bias_en and cp_en high and preset low. A pulse
  that lasts past 0.5 ns starts one 1 ns slip pulse.
- preset holds both filter nodes at v_preset. With bias_en low nothing runs.

## Phase step

`response.step_response()` starts the plant closed at the transistor run's vctrl, codes and first
offset, and steps it one reference period at a time, with any later step of the reference (the
transistor run's step back) applied at its reference edge. Offsets are the nearest divider edge
minus each reference edge, as the loop bench measures them. `step_error_pct` is the largest
difference of the two records at the transistor's reference edges, with the model interpolated
there, as a share of the transistor record's peak. `python3 benches/model.py --loop` fits the
model as the model bench does, then runs the loop bench's `loop_runs()`, prints its figures, each
response's error by name, and the worst as step_error_pct.

A phase step of 1 ns swings vctrl by a few hundred millivolts, so the response follows the VCO's
large-signal curve and not only its gain at the lock point. In the lock band the plant therefore
follows the quadratic that calibration fits there (0.6, 0.85 and 1.1 V on pll_core), written about
the lock point:

    f = vco_hz + K (v - v_preset) + K2 ((v - v_gain)^2 - (v_preset - v_gain)^2)

K is kvco_hz_per_v, the gain at v_gain, and K2 is kvco2_hz_per_v2. The band keeps vco_hz at the
preset, and the linear loop (fc, phase margin, noise) keeps the gain at the lock point. Both keys are
optional, with defaults of 0 and v_preset, which give the line that the other bands and the sets in
tests/cases follow. The plant refuses a set whose VCO does not rise with vctrl across the control
window.

### Comparison with the loop runs

The responses below were rebuilt offline from the tables of
`signoff sim signoff/howvane.toml loop --corner CORNER --out build/int/loop2_CORNER` (schematic
blocks) with the loop bench's own functions, and compared with the model as the bench's `compare`
does. The curvature is calibration's, recomputed from the run's oscillator fit, and v_gain is the
run's lock point.

| step_error_pct (%) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| K2 of the lock band (MHz/V^2) | -72.0 | -113.6 | +10.8 |
| settling run, line / curved | 15.2 / 12.3 | 25.5 / 15.5 | 7.4 / 7.7 |
| transistor run up, line / curved | 5.9 / 3.2 | 9.3 / 7.8 | 5.3 / 5.7 |
| transistor run down, line / curved | 9.2 / 12.0 | 10.9 / 11.6 | 17.0 / 16.5 |
| worst, line / curved | 15.2 / 12.3 | 25.5 / 15.5 | 17.0 / 16.5 |

At ss the lock point (0.655 V) lies 0.15 V below where preset leaves vctrl (0.808 V), and the band
bends hard. Over the settling run's pull-in vctrl rises to 1.06 V in the mean of a cycle, where the
gain has fallen to 143 MHz/V. The line keeps the 235 MHz/V of the lock point and runs 14 MHz fast
there, so the model took the step back sooner than the loop. With the curvature fc and the phase
margin do not move. lock_time_us from `tb/lock_time.py` around the curved sets is 6.07 us at tt
(one of the eight runs locks one window later) and 5.59 us at ss and ff.

What is left against the settling run comes from how that run starts, and not from the plant:

- The pump was not awake on its first pulses. cp_en rose 2.8 ns before the stepped reference edge.
  Read 3 ns after their reference edges, the up pulses that begin 2.9 and 9.5 ns after it moved
  vctrl by +2 and +12 mV at tt and by +4 and -80 mV at ss, and the one at 16.2 ns pumped in full
  (+426 and +174 mV). At ff only the first, at 2.9 ns, was lost (-10 mV). The model's pump drives
  Icp from the first edge. cp_en now rises four logic cycles before the release, with preset
  holding the PFD in reset, and the settling run then differs from the model by 4.4 % at tt and
  3.5 % at ss (doc/failures/logic-pump-wake.md).
- The settling run's stand-in oscillator loads vctrl with its own 0.25 pF (c_vctrl), where the
  transistor VCO puts 1.0 to 1.2 pF, which the model's C2 holds. C2 in that run is 0.52 to 0.59 pF,
  against 1.34 to 1.51 pF in the model.
- vctrl at the first reference edge is 1 mV under vctrl at release (0.8083 against 0.8095 V at ss),
  and the model is placed on the run's first offset (979 ps at ss), so neither matters.

With the pump held off for the lost pulses, the curved model follows the settling run within 6.9 and
7.4 % at tt and ss. With C2 set to the settling run's as well, it follows within 4.5, 6.6 and 6.1 %
at tt, ss and ff. Both are changes to the settling run rather than to the model. The largest
difference left against transistors is the step down at ff (16.5 %), where the transistor loop
takes the step back more slowly than the model from the first cycle on.

We have taken model_agrees at ss in two attempts:

1. Analysis of the stored ss run. The settling run pulls in over a large signal, where its stand-in
   follows calibration's quadratic and the plant a line through the preset with the gain of the lock
   point.
2. The lock band's curvature in the plant, as above. The worst response falls from 25.5 to 15.5 % at
   ss, from 15.2 to 12.3 % at tt and from 17.0 to 16.5 % at ff, offline.

These figures are offline. The model bench now passes kvco2_hz_per_v2 and v_gain, and the loop
bench's own figures with the curvature are those of Results.

## Random jitter (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is
an estimate. Each source is taken to the output phase through its own transfer, and the sum is
integrated from 10 kHz to 75 MHz.

| source | noise | transfer to the output phase |
|---|---|---|
| reference | the stated profile: -140 dBc/Hz at 10 kHz falling as 1/f onto a -155 dBc/Hz floor | N G/(1 + G) |
| pump and bias | .noise of cp and bias into vctrl held at the lock point, with up and dn both on and both off; white noise weighted by the duty of the reset overlap, slow noise by its square | Z(s) 2 pi Kvco / s / (1 + G) |
| PFD | .noise on up and dn at the PFD's operating point, over the slope of their edges in lock | 2 pi f0 G/(1 + G), sampled once a reference period |
| loop filter | .noise on vctrl from lpf with the load on vctrl, the pump open (R1 and the switches) | 2 pi Kvco / s / (1 + G) |
| ILFD buffer, TSPC chain and VCO buffer | .noise at inj, clk2g4, the TSPC outputs, div8 and div, each over its edge slope | as the PFD |
| VCO | ISF from 20 kicks of 20 fC in one transient at the lock point; the tank's differential noise current from .noise with the tank held at 8 points of the cycle, at 4.8 GHz with the coil for white noise and without it for the slow excess | 1/(1 + G) |

The kicks are about six VCO cycles apart, each moving the tank's charge by about 1 %, and they step
through the cycle by the golden ratio so that they spread over it whatever the tank's exact period.
vctrl is held stiffly in this run, so that a kick cannot move it through R1 and the frequency with
it. All the zero crossings of the run are fitted at once by a slow polynomial in the crossing
count, for the frequency's drift while the swing settles, plus one step at each kick, which gives
h, the phase shift per coulomb at that point of the cycle. The VCO's free-running phase noise is the mean over
the cycle of h^2 S_white plus the square of the mean of h sqrt(S_slow), over (2 pi f)^2. The
ILFD's own tank noise is left out, because injection locking suppresses it well inside its locking
bandwidth of several hundred MHz. The plot below is the model fitted at tt.

![Phase noise by source, estimate](plots/phase_noise.png)

The estimate sits well inside the plan's budget (the architecture, Budgets). The pump dominates,
through its flicker below 100 kHz and its in-band white noise, and the VCO follows above fc. The
divider path comes far under its share.

| jitter at tt, 10 kHz to 75 MHz (ps^2) | plan | estimate |
|---|---|---|
| reference | 0.05 | 0.0059 |
| PFD and pump, flicker included | 0.6 | 0.182 |
| ILFD, buffers and TSPC chain | 0.25 | 0.0007 |
| loop filter resistor | 0.1 | 0.0042 |
| VCO | 0.3 | 0.101 |
| total | 1.3 (1.14 ps) | 0.294 (0.542 ps) |

The split above and the plot come from the tt fit made before C2's plate was cut to 0.23 pF
(`--out build/model/tt4`). The tt fit of Results gives 0.492 ps in all.

## Results

Every figure below comes from the model fitted to schematic block runs with the ILFD core's
extraction, in the clean-clone run of `.ci/run` on commit 9d28ff6. The model bench
(`signoff sim signoff/howvane.toml model --corner CORNER`) printed every figure but the responses,
which the loop bench (`signoff sim signoff/howvane.toml loop --corner CORNER`) printed from the same
fit, with the lock band's curvature in the plant. rj_ps is an estimate. lock_time_us runs the RTL
in Icarus (`tb/lock_time.py`) around the plant fitted at the corner, the worst of eight starting
phases and window alignments. step_error_pct is the worst of the three responses that the loop
bench returns. The kept-band figures are taken over every band that the logic can keep (Loop,
Calibration).

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | row |
|---|---|---|---|---|
| fc_mhz | 2.92 | 3.05 | 3.68 | 2.25 to 3.75 |
| pm_deg | 61.8 | 61.5 | 57.9 | at least 55 |
| bandwidth_mhz | 4.65 | 5.00 | 6.17 | |
| zero, pole (MHz) | 0.66, 13.9 | 0.50, 10.9 | 0.90, 14.8 | |
| rj_ps (estimate) | 0.492 | 0.619 | 0.390 | at most 1.5 at tt, stretch 1.2 |
| lock_time_us | 5.64 | 5.64 | 5.64 | at most 8 |
| band, trim | 3, 7 | 4, 2 | 3, 12 | |
| lock point (V) | 0.987 | 0.656 | 0.950 | |
| Kvco at lock (MHz/V) | 214.0 | 243.5 | 265.7 | |
| K2 of the lock band (MHz/V^2) | -66.0 | -126.0 | -8.6 | |
| Icp (uA) | 309.1 | 242.9 | 381.9 | |
| R1 (k), C1 (pF) | 9.30, 25.76 | 11.12, 28.86 | 7.77, 22.81 | |
| C2 with the load (pF) | 1.30 | 1.38 | 1.47 | |
| load on vctrl (fF) | 1056 | 1102 | 1258 | |
| bands kept | 3 | 3, 4 | 3 | |
| fc_kept_min_mhz, fc_kept_max_mhz | 2.92, 2.92 | 1.24, 3.05 | 3.68, 3.68 | at least 2.25, at most 3.75 |
| pm_kept_min_deg | 61.8 | 61.5 | 57.9 | at least 55 |
| settling run, transistor run up, down (%) | 5.3, 7.4, 9.2 | 2.9, 8.2, 12.6 | 4.5, 11.3, 13.8 | |
| step_error_pct | 9.2 | 12.6 | 13.8 | at most 20 |
| cpu_s, model bench | 237 | 226 | 266 | |

With the curvature and the pump woken before the release, the settling run follows the model
within 6 % at every corner, and the step down of the transistor run is the worst response. At ss
band 3, which the logic keeps in six of eight ways, locks at 1.234 V with 88.8 MHz/V, and fc there
is 1.24 MHz (62.0 deg), below the 2.25 MHz of bandwidth_kept_low (the failure note on the VCO gain
over the lock range).

With the settled starts (calibration's band trials and fit, and the bench's VCO runs) the bench at
tt (`signoff sim signoff/howvane.toml model --corner tt_27C_1v80 -j 1 --samples 0`) kept trim 7
and band 3. The fit in band 3 read 4.7703 GHz and 232.4 MHz/V at 0.85 V against 4.7659 GHz and
218.3 MHz/V from plain starts, and the model's VCO runs now lie 0.41 % above the lock band's fit
where they lay 1.36 % below it.

| figure | plain starts | settled starts |
|---|---|---|
| lock_point_v | 1.0153 | 0.9828 |
| kvco_mhz_per_v | 194.0 | 215.0 |
| fc_mhz, pm_deg | 2.673, 62.08 | 2.931, 61.73 |
| bandwidth_mhz, pole_mhz | 4.179, 14.09 | 4.670, 13.82 |
| c2_pf, vctrl_load_ff | 1.275, 1033 | 1.301, 1058 |
| rj_ps (estimate) | 0.493 | 0.479 |
| lock_time_us | 5.639 | 5.640 |
| cpu_s | 599 | 658 |

icp_ua, r1_kohm, c1_pf and zero_mhz did not move. The comparison was made at tt only.

rj_ps carries a numerical spread of about 6 % at tt. Its VCO part rests on the ISF's mean, about
1 % of its rms, and solver-level changes to the ISF transient move that mean by a factor of two.
With the decks as plain files (band bits from sources, the step written as 1/(50 x 4.8 GHz) instead
of 4.166667 ps) the model bench at tt printed 0.528 ps where it had printed 0.500 ps, every other
figure to all six printed digits unchanged. The two changes alone on the old ISF deck gave 0.506
and 0.505 ps. At ss the same change moved rj_ps from 0.5764 to 0.5770 ps.

### CPU time

The runs of the model bench at tt, by the times of its ngspice and Icarus runs
(`signoff sim signoff/howvane.toml model --corner tt_27C_1v80`, schematic, cpu_s 679):

| part | runs | s |
|---|---|---|
| trim search (ilfd bench's free-running ILFD) | 4 | 49 |
| band search on pll_core | 3 | 225 |
| oscillator fit | 1 | 42 |
| VCO at 0.85 V in three bands | 3 | 34 |
| filter, vctrl's load, pump current | 4 | 34 |
| ILFD trims 0 and 15, lock edges at the calibrated trim | 2, 11 | 15, 181 |
| ISF transient, pulse overlap and .noise sweeps | 9 | 85 |
| lock time, RTL in Icarus | 8 | 14 |

The bench no longer runs the in-loop trim count (about 45 s a corner) or an ILFD trim that the
trim search has run already (about 15 s at tt, where the search runs code 7). In a frozen copy of
the tree the bench took 945 CPU-s at tt and 736 CPU-s at ss before these cuts and 679 and 611
CPU-s after them, but those runs were made at different loads of a shared machine. Run side by
side at ss, the bench before and after the cuts took 845 and 833 CPU-s, and the same run of a deck
took up to a quarter longer in one than in the other. The cuts are about 5 % of the bench.

The band trials, the oscillator fit and the ISF transient keep their lengths, because each feeds a
figure directly: the fit's anchor and the counts come from the band trials (Loop, Calibration),
and rj_ps from the ISF. The ILFD's free-running and lock-edge runs are the ilfd bench's own.

## Filter fault

`tests/faults/lpf_r1_decade.patch` draws each R1 unit ten times too long, so R1 rises to about
82 k at tt and 99 k at ss. We applied it to a copy of the project and ran the model bench there at
each corner (`--out build/model/fault_CORNER` in the copy, on the blocks as they stood before the last
VCO change). Both model rows move out of their limits.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| fc_mhz | 4.74 | 4.31 | not run to the end |
| pm_deg | 4.9 | 3.9 | not run to the end |

At ff the faulty copy stopped in the calibration emulation too (a band window on pll_core whose
transient failed), so the fault is shown at tt and ss only. With the bench's runs as plain decks
we applied the patch to a copy of this release's tree and ran the model bench at tt again
(`signoff sim signoff/howvane.toml model --corner tt_27C_1v80`, schematic): R1 read 82.1 k, fc_mhz
5.89 and pm_deg 6.1, so both rows still catch it.

## Open items

- The block measurements take 10 to 14 CPU-minutes a corner on a shared machine, and the loop
  bench repeats all of them but the jitter estimate, the lock time and the ILFD's lock edges. In
  the clean-clone run of 9d28ff6 the two benches printed 32 of the benches' 80 CPU-minutes, and
  on the slower host of the clean-clone run of 8b8229f CI ran over its 160 core-minutes. The settled starts add a plain band trial of 6 ns and a plain run of the
  vco bench's deck (about 60 s at tt). The band trials, the fit and the ISF transient feed figures
  directly, as above, and keep their lengths.
