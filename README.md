# Howvane

Howvane is a 4.8 GHz integer-N charge-pump PLL for the SkyWater SKY130 process at 1.8 V
(5 % either way, -40 to 125 C). It is hard IP for the transmit clock of a serial-link
transmitter. A 150 MHz reference is multiplied by 32. The first divider is a shunt-peaking
injection-locked divider by two (ILFD), after H. Wu and A. Hajimiri, "A 19GHz 0.5mW 0.35um CMOS
Frequency Divider with Shunt-Peaking Locking-Range Enhancement" (ISSCC 2001): the VCO drives the
gate of the divider's tail device, and a shunt coil with a series DC-block capacitor resonates the
tail node at 4.8 GHz. A 4-bit MIM bank trims the divider's free-running frequency.

```
 ref 150M -> PFD -up/dn-> CP -> LPF --vctrl--> VCO 4.8G -+-> CML buf -> outp/outn (100 fF/side)
              ^  slip                            band[2:0] +-> VCO buf -inj-> ILFD /2 (trim[3:0])
              |                                                                 | 2.4G
              +-- div 150M <-- TSPC /2 x4 <-- ILFD buf <------------------------+
                             (div8 300M tap)
```

| block | cell | file |
|---|---|---|
| constant-gm bias and pump reference | bias | analog/bias.spice |
| complementary LC VCO, 3-bit band bank, MOS varactor | vco_core, coil_vco | analog/vco_core.spice, analog/coil_vco.spice |
| VCO buffer and injection | vco_buf | analog/vco_buf.spice |
| shunt-peaking ILFD with 4-bit trim | ilfd_core, coil_ilfd, coil_shunt | analog/ilfd_core.spice, analog/coil_ilfd.spice, analog/coil_shunt.spice |
| ILFD buffer, sine to CMOS | ilfd_buf | analog/ilfd_buf.spice |
| TSPC divide-by-two, four in series | tspc_div2 | analog/tspc_div2.spice, analog/top/divider.spice |
| divider output buffer, on div and the div8 tap | div_buf | analog/div_buf.spice |
| tri-state PFD with slip output | pfd | analog/pfd.spice |
| current-steering pump with dummy branch | cp | analog/cp.spice |
| passive second-order filter with preset | lpf | analog/lpf.spice |
| CML output buffer | cml_buf | analog/cml_buf.spice |
| the whole loop | pll_core | analog/top/pll.spice |
| logic at 75 MHz: sequencer, trim and band search, edge counter, lock and loss of lock, watchdog, registers | howvane_logic | rtl/ |
| phase-domain model and plant | | model/ |

Every block is a hand-written SPICE subcircuit on the kit's devices, sized from the gm/ID and
delay tables in sizing/ (`make sizing` sweeps them again in ngspice). The block notes in doc/
(vco.md, ilfd.md, cp.md, pfd.md, divider.md, loop.md, logic.md, model.md) give each block's
ports, design notes and bench results, doc/floorplan.md gives the wire-load estimate, doc/failures/
keeps each design failure with its cause and fix, and doc/design_review.rst keeps the review of the
plan and of the first release. The logic's self-checking bench (tb/) runs the RTL in Icarus under
cocotb, closed around the model's plant. The benches' circuits are plain ngspice decks in
benches/decks/; each Python script beside them sets the decks' .param values, runs the searches and measures the tables.

The ILFD core is drawn by layout/ilfd_core.py (gdstk) and signed off on its own in
signoff/ilfd.toml (DRC, LVS, extraction and its free-running row); every bench of
signoff/howvane.toml that holds it simulates the extraction (doc/ilfd.md, Layout).

The reference must reach ref_in with edges of about 50 ps or faster. The PFD's input buffers read
a slower edge late, and with 200 ps edges the loop settles 23 to 34 ps off (doc/pfd.md).

## Results

Figures come from the clean-clone run of `.ci/run` for this release (`signoff run
signoff/howvane.toml`, the same benches as `signoff sim signoff/howvane.toml BENCH --corner
CORNER`), with the ILFD core simulated from its drawn layout's extraction (folded fingers, see
doc/ilfd.md) and every other block from its schematic with estimated wire loads. In that run the
model and loop benches stopped at ff_n40C_1v89 on a sweep that left the pump's output floating; the
ff figures of the model and loop rows come from `signoff sim signoff/howvane.toml model` and
`loop --corner ff_n40C_1v89` runs of this release's tree after the fix. The model rows (jitter,
bandwidth, phase_margin, lock_time) come from the model fitted at each corner to block runs, and
the jitter is an estimate from .noise and the impulse sensitivity function. lock_time runs the RTL
in Icarus around the plant fitted at the corner.

| row | limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | bench |
|---|---|---|---|---|---|
| vco_covers_low (GHz) | at most 4.68 | 4.491 | 4.484 | 4.491 | vco |
| vco_covers_high (GHz) | at least 4.92 | 5.191 | 5.248 | 5.120 | vco |
| vco_band_overlap (%) | at least 25 | 58.4 | 47.7 | 66.3 | vco |
| ilfd_lock_low (GHz) | at most 4.62 | 4.50 | 4.58 | 4.47 | ilfd, extracted core; 4.49 to 4.58 in 10 mismatch samples at tt |
| ilfd_lock_high (GHz) | at least 4.98 | 5.02 | 4.99 | 5.05 | ilfd, extracted core; 5.01 to 5.06 in 10 mismatch samples at tt |
| jitter (ps, estimate) | at most 1.5 at tt | 0.555 | 0.581 | 0.424 | model |
| ref_spur (dBc) | at most -42 at ss | -78.8 | -76.0 | -81.6 | pfdcp |
| static_phase_error (ps) | at most 50 | 8.0 | 6.0 | 9.7 | pfdcp |
| bandwidth (MHz) | 2.25 to 3.75 | 2.85 | 2.95 | 3.52 | model |
| phase_margin (deg) | at least 55 | 61.5 | 61.8 | 57.8 | model |
| lock_time (us) | at most 8 | 5.59 | 5.59 | 5.59 | model, RTL in Icarus, worst of eight alignments |
| power (mW) | at most 36 at tt | 25.44 | 23.18 | 27.49 | loop, transistor run |
| loop_lock_typical, loop_lock (ps) | at most 100 | 7.8 | 34.4 | 5.6 | loop, settling run with the transistor runs' check |
| model_agrees (%) | at most 20 | 15.5 | 19.3 | 16.7 | loop, model against the settling and transistor runs |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic, 15 cases in Icarus around the plant |
| duty_cycle_stretch (%, stretch) | 48 to 52 at ss, 10 samples | 49.98 | 49.40 to 50.20 in 10 samples | 50.00 | outbuf, CML buffer into 100 fF a side |
| ripple_jitter (ps peak-to-peak, reported) | | 81.3 | 165.1 | 49.8 | outbuf, VCO pushing through the model's 1/(1+G), and the buffers' delay |
| ilfd_area (um2, reported) | | 11956 | | | signoff/ilfd.toml, the drawn core's bounding box |
| flow_setup, flow_hold (ns), flow_routed | at least 0, at least 0, 0 | 0.220, 0.092, 0 | | | flow, the routed logic at the slow and fast Liberty corners with a 5 % derate |

The loop bench makes two runs, because the whole transistor loop needs 21 to 43 minutes a corner to
settle (doc/loop.md): a settling run with the oscillator and dividers as stand-ins fitted to the
transistor VCO at the corner, and two runs of the whole loop on transistors, started in lock and
stepped 1 ns each way, which must show 32 tank cycles in every divider cycle, a vctrl that moves
with each step, and more offset taken back than the unstepped cycles drift. The codes come from
the emulated searches at each corner (trim 7, 2 and 12; band 2, 3 and 2). The stand-in carries the
VCO's own load on vctrl (1.04, 1.03 and 1.24 pF at tt, ss and ff), and the model's VCO follows
calibration's quadratic in the lock band (doc/model.md, Phase step).

The drawn ILFD core passes its own sign-off, `signoff run signoff/ilfd.toml`: no DRC violation in
the kit's KLayout deck or Magic's full rules, an LVS match, the capacitance extraction, its
free-running row (2.58, 2.46 and 2.70 GHz at code 0 against at least 2.4) and the layout fault.

Rows of the project's own, for cases of the design reviews (doc/design_review.rst):

| row | limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | bench |
|---|---|---|---|---|---|
| vco_swing (V, differential peak) | at least 1.2 | 1.534 | 1.321 | 1.620 | vco |
| vco_reach_below, vco_reach_above (MHz) | at least 60 | 76.4, 76.4 | 75.6, 64.2 | 72.2, 90.4 | vco |
| vco_switch_stress (V) | at most 1.89 | 1.690 | 1.606 | 1.781 | vco |
| vco pushing (MHz/V, reported) | | -240 | -373 | -136 | vco |
| ilfd_switch_stress (V) | at most 1.89 | 1.80 | 1.71 | 1.89 | ilfd, extracted core |
| ilfd_direction (points) | at most 0 | 0 | 0 | 0 | ilfd, extracted core |
| icp_r1 (V) | 2.739 to 3.027 | 2.967 | 2.848 | 3.009 | pfdcp |
| pfd_blind_zone (ns) | at most 0.6 | 0.427 | 0.533 | 0.341 | pfd |
| pfd_mismatch, pfd_switch_mismatch (ps) | -20 to 20 | 6.6, -6.5 | 10.5, -4.3 | 4.7, -5.2 | pfd |
| pfd_slip_1ns, pfd_slip_200ps | 1, 0 | 1, 0 | 1, 0 | 1, 0 | pfd |
| divider_edge, divider_tap_edge (ps) | at most 80, 100 | 45.7, 57.8 | 60.0, 74.5 | 37.6, 48.0 | divider |
| output_swing (mV, differential peak-to-peak) | at least 400 | 539 | 639 | 445 | outbuf |
| output_crossing (V) | at least 1.2 | 1.695 | 1.584 | 1.802 | outbuf |
| loop_preset_hold (mV) | at most 20 | 0.69 | 1.16 | 0.22 | loop, settling run |
| loop_release (mV) | at most 20 | 0.84 | 40.4 (pending) | 42.1 (pending) | loop, settling run |

At the crossings (slow models at -40 C; fast models at 125 C and 1.71 V) the rows that CI keeps
read: vco swing 1.475 and 1.438 V with coverage 4.632 to 5.477 and 4.398 to 5.006 GHz, bias
irefs 21.1 and 28.7 uA, static phase error 3.6 and 8.5 ps. The loop shows no lock at either
crossing, which stands in signoff/pending.

Four faults are planted by signoff in copies of the project: the pump fault
(tests/faults/cp_dummy_unfollowed.patch) on static_phase_error, the logic fault
(tests/faults/sar_keeps_bit.patch) on logic_bench, the filter fault (tests/faults/lpf_r1_decade.patch)
on bandwidth, which took fc to 6.86 and 5.89 MHz at tt and ss with 4.0 and 6.1 deg of phase margin,
and the layout fault (tests/faults/ilfd_trim_wrong_cap.patch, in signoff/ilfd.toml), which LVS
catches.In the clean-clone run the pump and logic faults were caught; the filter fault
could not be judged there, because bandwidth had no figure at ff_n40C_1v89 without it (the sweep
mended since), and its figures above come from a faults run earlier in this release.

## Set-up

The project needs these tools, which the chip machine provides:

- `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- Icarus Verilog for the logic's bench (`.ci/run` installs Debian's package where it is missing).
- Python 3 with numpy, scipy, matplotlib, pytest, cocotb and gdstk (`.ci/run` installs them in
  build/venv).
- Magic and Netgen, through `signoff extract` and `signoff run`, for the ILFD core's DRC, LVS and
  extraction.
- OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys, OpenROAD and KLayout, for the logic's flow
  (flow/run.sh), and GNU time, which the flow calls (`.ci/run` installs Debian's package where it is
  missing).

Two commands cover normal use:

| command | what it does |
|---|---|
| `make` | runs the whole transistor loop at tt_27C_1v80 from preset codes and prints the results table |
| `make test` | the CI check: the measurement tests, the pending list, the ILFD layout and its extraction, and `signoff run` whole on signoff/ilfd.toml and signoff/howvane.toml |

Other targets: `make layout` (the ILFD core's GDS from layout/ilfd_core.py, Magic's extraction
through `signoff extract`, and that extraction with its parallel fingers folded by
layout/merge_fingers.py, which every bench of signoff/howvane.toml simulates), `make sizing` (gm/ID and delay tables), `make plots` (tuning curves and lock
transient into doc/plots), `make logic` and `make model` (the logic's bench and the model bench at
tt), `make crossings` (each block's bench at slow models and -40 C, and at fast models, 125 C and
1.71 V), `make behavioural-loop` (the loop on behavioural stand-ins, not a product figure).

## Status

This release draws the ILFD core and puts its extraction back into every bench that holds it: the
gdstk layout with its own sign-off (DRC, LVS, extraction, a free-running row and the layout fault),
the core re-centred for its drawn capacitance, and the ilfd, model and loop rows run on the
extracted core at every corner. The benches' circuits are plain ngspice decks. The loop calibrates itself and locks on transistors at tt, ss and ff; the model, fitted
at each corner, agrees with the transistor loop's step response within the row's 20 %. The output
path, the logic's OpenROAD flow and the datasheet come later. Every row of the specification that
is not met yet, and every part not built yet, stands in signoff/pending with its reason and its
best figure. CI prints that list on every run.

## CPU time

CPU seconds of each bench run (cpu_s in each run's log, the bench script with its ngspice and
Icarus runs), from the clean-clone run of `.ci/run` for this release, with eight benches side by
side:

| bench | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | other runs |
|---|---|---|---|---|
| vco | 376 | 317 | 424 | 351 and 393 at the two crossings |
| ilfd (extracted core) | 440 | 422 | 534 | 428 to 461 for each of ten mismatch samples at tt |
| pfdcp | 386 | 357 | 398 | 453 and 348 at the crossings; the pump fault reruns it at three corners |
| pfd, divider, bias | 137, 34 | 130, 29 | 167, 34 | bias 12 at each crossing |
| logic | 76 | | | the logic fault reruns it |
| model | 958 | 871 | 1109 (the `signoff sim` run after the fix) | the filter fault reruns it at three corners |
| outbuf | 254 | 225 | 268 | 65 to 71 for each of ten mismatch samples at ss |
| loop | 1736 | 1656 | 1844 (the `signoff sim` run after the fix) | |

The benches of signoff/howvane.toml came to about 300 core-minutes and the faults to about 60 more,
over twice the 160 core-minutes that the plan allows; signoff/ilfd.toml takes about one. The spec
stage took 52 minutes of wall time on eight cores. The ten ILFD mismatch samples and the model's
block measurements, which run in both the model and the loop bench, are the largest shares. This
stands in signoff/pending (ci-time).
