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
benches/decks/, apart from the ilfd bench's, which its script still writes; each Python script
beside them sets the decks' .param values, runs the searches and measures the tables.

The ILFD core is drawn by layout/ilfd_core.py (gdstk) and signed off on its own in
signoff/ilfd.toml (DRC, LVS, extraction and its free-running row); every bench of
signoff/howvane.toml that holds it simulates the extraction (doc/ilfd.md, Layout).

The reference must reach ref_in with edges of about 50 ps or faster. The PFD's input buffers read
a slower edge late, and with 200 ps edges the loop settles 23 to 34 ps off (doc/pfd.md).

## Results

Figures come from `signoff sim signoff/howvane.toml BENCH --corner CORNER` runs of this release's
tree, on the schematics with estimated wire loads; nothing is extracted yet. The vco, bias, ilfd,
pfd and divider figures are from the runs after the last change to their blocks, and the pfdcp,
model and loop figures from the runs after C2's plate was cut to 0.23 pF. The model rows (jitter,
bandwidth, phase_margin, lock_time) come from the model fitted at each corner to schematic block
runs, in the model part of the loop bench (the same script and fit as the model bench), and the
jitter is an estimate from .noise and the impulse sensitivity function. lock_time runs the RTL in
Icarus around the plant fitted at the corner.

| row | limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | bench and run |
|---|---|---|---|---|---|
| vco_covers_low (GHz) | at most 4.68 | 4.491 | 4.483 | 4.491 | vco |
| vco_covers_high (GHz) | at least 4.92 | 5.191 | 5.248 | 5.120 | vco |
| vco_band_overlap (%) | at least 25 | 58.4 | 47.7 | 66.3 | vco |
| ilfd_lock_low (GHz) | at most 4.62 | 4.49 | 4.56 | 4.48 | ilfd; 4.48 to 4.52 in 10 mismatch samples at tt |
| ilfd_lock_high (GHz) | at least 4.98 | 5.04 | 5.01 | 5.09 | ilfd; 5.01 to 5.05 in 10 mismatch samples at tt |
| jitter (ps, estimate) | at most 1.5 at tt | 0.485 | 0.575 | 0.422 | model |
| ref_spur (dBc) | at most -42 at ss | -78.6 | -76.1 | -81.6 | pfdcp |
| static_phase_error (ps) | at most 50 | 8.0 | 6.0 | 9.9 | pfdcp |
| bandwidth (MHz) | 2.25 to 3.75 | 2.85 | 2.95 | 3.53 | model |
| phase_margin (deg) | at least 55 | 61.5 | 61.7 | 57.8 | model |
| lock_time (us) | at most 8 | 5.59 | 5.59 | 5.59 | model, RTL in Icarus, worst of eight alignments |
| power (mW) | at most 36 at tt | 25.64 | 23.29 | 27.77 | loop, transistor run |
| loop_lock_typical, loop_lock (ps) | at most 100 | 4.0 | 40.2 | 5.2 | loop, settling run with the transistor runs' check; tt and ss from the clean-clone CI run, ff from a 0.8 us settling run |
| model_agrees (%) | at most 20 | 15.2 | 25.5 (pending) | 17.0 | loop, model against the settling and transistor runs |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic, 15 cases in Icarus around the plant |
| flow_setup, flow_hold, flow_routed | | pending | | | the flow is not built yet |

At ss the settling run of 0.8 us entered +-100 ps only 0.6 us after release, so lock_error_ps
(101.0 ps) read the tail of the approach. The bench now runs 1.0 us. The 4.0 ps at tt and 40.2 ps at ss come
from the clean-clone run of `.ci/run` with that longer run, in which the transistor runs passed
their check at both corners.
The loop bench makes two runs, because the whole transistor loop needs 21 to 43 minutes a corner to
settle (doc/loop.md): a settling run with the oscillator and dividers as stand-ins fitted to the
transistor VCO at the corner, and two runs of the whole loop on transistors, started in lock and
stepped 1 ns each way, which must show 32 tank cycles in every divider cycle, a vctrl that moves
with each step, and more offset taken back than the unstepped cycles drift. The codes come from
the emulated searches at each corner (trim 7, 2 and 12; band 2, 3 and 2).

Rows of the project's own, for cases of the design reviews (doc/design_review.rst):

| row | limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | bench |
|---|---|---|---|---|---|
| vco_swing (V, differential peak) | at least 1.2 | 1.534 | 1.321 | 1.620 | vco |
| vco_reach_below, vco_reach_above (MHz) | at least 60 | 76.3, 76.4 | 75.6, 64.2 | 72.2, 90.4 | vco |
| vco_switch_stress (V) | at most 1.89 | 1.690 | 1.606 | 1.781 | vco |
| vco pushing (MHz/V, reported) | | -241 | -372 | -135 | vco |
| ilfd_switch_stress (V) | at most 1.89 | 1.80 | 1.71 | 1.89 | ilfd |
| ilfd_direction (points) | at most 0 | 0 | 0 | 0 | ilfd |
| icp_r1 (V) | 2.739 to 3.027 | 2.963 | 2.846 | 3.014 | pfdcp |
| pfd_blind_zone (ns) | at most 0.6 | 0.427 | 0.533 | 0.341 | pfd |
| pfd_mismatch, pfd_switch_mismatch (ps) | -20 to 20 | 6.6, -6.5 | 10.5, -4.3 | 4.7, -5.2 | pfd |
| pfd_slip_1ns, pfd_slip_200ps | 1, 0 | 1, 0 | 1, 0 | 1, 0 | pfd |
| divider_edge, divider_tap_edge (ps) | at most 80, 100 | 45.7, 57.8 | 60.0, 74.5 | 37.6, 48.0 | divider |
| loop_preset_hold (mV) | at most 20 | 0.27 | 1.02 | 0.21 | loop, settling run |
| loop_release (mV) | at most 20 | 0.42 | 40.5 (pending) | 41.7 (pending) | loop, settling run |

At the crossings (slow models at -40 C; fast models at 125 C and 1.71 V) the rows that CI keeps
read: vco swing 1.475 and 1.438 V with coverage 4.632 to 5.477 and 4.398 to 5.006 GHz, bias
irefs 21.1 and 28.7 uA, static phase error 3.7 and 8.3 ps. The loop shows no lock at either
crossing, which stands in signoff/pending.

Three faults are planted by signoff in copies of the project. In `signoff sim` runs of patched
copies, the pump fault (tests/faults/cp_dummy_unfollowed.patch) took static_phase_error to 494,
598 and 481 ps at tt, ss and ff, the logic fault (tests/faults/sar_keeps_bit.patch) gave 44 failed
checks, and the filter fault (tests/faults/lpf_r1_decade.patch) took fc to 4.74 and 4.31 MHz at tt
and ss on the blocks before the VCO's last change.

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

This release calibrates and locks the loop at every corner: the logic in SystemVerilog with its
self-checking bench around the phase-domain model, the model fitted at each corner, and the whole
loop on transistors at the codes that calibration picks. The ILFD is not drawn yet, so its rows
are met on the schematic only. The output path, the logic's OpenROAD flow and the datasheet come
later. Every row of the specification that is not met yet, and every part not built yet, stands
in signoff/pending with its reason and its best figure. CI prints that list on every run.

## CPU time

CPU seconds of each bench run (cpu_s in each run's log, the bench script with its ngspice and
Icarus runs), from the clean-clone run of `.ci/run` for this release where it had finished them,
with eight benches side by side:

| bench | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | other runs |
|---|---|---|---|---|
| vco | 333 | 276 | 383 | two crossings |
| ilfd | 402 | 381 | 497 | 393 to 434 for each of ten mismatch samples at tt |
| pfdcp | 407 | 376 | 427 | two crossings; the pump fault reruns it at three corners |
| logic | 81 | | | the logic fault reruns it |
| model | about 700 | about 500 | about 700 | from `signoff sim` runs; the filter fault reruns it at three corners |
| loop (model part and both loop runs) | 1245 | | | from a `signoff sim` run |

In all that is well over the 160 core-minutes that the plan allows, about twice as much, so a run
on a 2-core machine would not finish inside CI's 120 minutes. The model's block measurements run in
both the model and the loop bench, and the ilfd bench's outward edge search costs about 400 s a
sample. This stands in signoff/pending (ci-time).
