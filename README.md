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
a slower edge late, and with 200 ps edges the loop settles 21 to 28 ps off at the corners and up to
33 ps at the slow and cold crossing (doc/pfd.md).

## Results

Figures come from the clean-clone run of `.ci/run` on commit 9d28ff6 with an empty HOME (run P in
the Runs of the Howvane datasheet), which runs `signoff run signoff/ilfd.toml` and `signoff run
signoff/howvane.toml`. The benches are the same as `signoff sim signoff/howvane.toml BENCH --corner
CORNER`. The ilfd, model and loop benches simulate the ILFD core from its drawn layout's extraction
(folded fingers, see ILFD and its buffers, Layout), and every other block runs from its schematic
with estimated wire loads. The model rows (jitter, bandwidth, phase_margin, lock_time and the rows
over the bands the logic can keep) come from the model fitted at each corner to block runs, and the
jitter is an estimate from .noise and the impulse sensitivity function. lock_time runs the RTL in
Icarus around the plant fitted at the corner. The Howvane datasheet, in doc/, gives every row with
its minimum, typical and maximum and the run that made each figure.

| row | limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | bench |
|---|---|---|---|---|---|
| vco_covers_low (GHz) | at most 4.68 | 4.463 | 4.416 | 4.494 | vco |
| vco_covers_high (GHz) | at least 4.92 | 5.260 | 5.267 | 5.231 | vco |
| vco_band_overlap (%) | at least 25 | 49.8 | 36.0 | 59.3 | vco |
| ilfd_lock_low (GHz) | at most 4.62 | 4.45 | 4.53 | 4.41 | ilfd, extracted layout (the ILFD core's extraction), at the emulated trim code; 4.44 to 4.52 in 10 mismatch samples at tt (4.43 to 4.52 in the 100 of `make mismatch`) |
| ilfd_lock_high (GHz) | at least 4.98 | 5.07 | 5.04 | 5.11 | ilfd, extracted layout (the ILFD core's extraction), at the emulated trim code; 5.06 to 5.12 in 10 mismatch samples at tt (5.05 to 5.12 in the 100 of `make mismatch`) |
| jitter (ps, estimate) | at most 1.5 at tt | 0.492 | 0.619 | 0.390 | model, fitted with the ILFD core's extraction |
| ref_spur (dBc) | at most -42 at ss | -79.0 | -76.0 | -81.2 | pfdcp |
| static_phase_error (ps) | at most 50 | 8.1 | 6.1 | 10.0 | pfdcp |
| bandwidth (MHz) | 2.25 to 3.75 | 2.92 | 3.05 | 3.68 | model, fitted with the ILFD core's extraction, in the band that calibration's emulation keeps |
| phase_margin (deg) | at least 55 | 61.8 | 61.5 | 57.9 | model, as bandwidth |
| lock_time (us) | at most 8 | 5.64 | 5.64 | 5.64 | model, RTL in Icarus, worst of eight alignments |
| power (mW) | at most 36 at tt | 28.89 | 25.99 | 31.36 | loop, transistor run on the extracted layout (the ILFD core's extraction) |
| loop_lock_typical, loop_lock (ps) | at most 100 | 8.8 | 39.6 | 7.6 | loop, extracted layout (the ILFD core's extraction), settling run with the transistor runs' check |
| model_agrees (%) | at most 20 | 9.2 | 12.6 | 13.8 | loop, extracted layout (the ILFD core's extraction), model against the settling and transistor runs |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic, 15 cases in Icarus around the plant |
| duty_cycle_stretch (%, stretch) | 48 to 52 at ss, 10 samples | 49.97 | 49.36 to 50.17 in 10 samples | 49.99 | outbuf, CML buffer into 100 fF a side |
| ripple_jitter (ps peak-to-peak, reported) | | 77.5 | 126.3 | 59.7 | outbuf, VCO pushing through the model's 1/(1+G), and the buffers' delay |
| ilfd_area (um2, reported) | | 11956 | | | signoff/ilfd.toml, the drawn core's bounding box |
| flow_setup, flow_hold (ns), flow_routed | at least 0, at least 0, 0 | 0.343, 0.114, 0 | | | flow, the routed logic at the slow and fast Liberty corners with a 5 % derate |

Every row of the specification was met in this run. The duty cycle of 49.97 and 49.99 % at tt
and ff is the nominal run, which the row does not judge. Two rows of the project were missed, both
at ss: vco_swing (1.18546 V) and bandwidth_kept_low (1.23871 MHz). signoff reads both as unmet and
out of reach, each with its three attempts (doc/failures/vco-swing/ and doc/failures/vco-gain-top/),
and both stand in signoff/pending. signoff/howvane.toml therefore ends in SIGNOFF OPEN with 65 of
its 67 rows passed and its three faults caught, signoff/ilfd.toml ends in SIGNOFF PASS, and
`.ci/run` passed.

A band window reads its floor count or one more with its phase, so at ss the logic can keep band 3
as well as band 4, the band that calibration's emulation keeps (band 4 reads 258 or 259 edges, band
3 253 or 254). Band 3 meets 4.8 GHz at 1.234 V, where the VCO's gain is 88.8 MHz/V, and fc falls to
1.24 MHz there against 3.05 MHz in band 4. At tt and ff every combination of counts keeps band 3.
The ILFD's rows over the trim codes that the search can keep are met at every corner, with 10 MHz to
spare at ss, where code 3 locks up to 4.99 GHz.

The loop bench makes two runs, because the whole transistor loop needs 21 to 43 minutes a corner to
settle (doc/loop.md): a settling run with the oscillator and dividers as stand-ins fitted to the
transistor VCO at the corner, and two runs of the whole loop on transistors, started in lock and
stepped 1 ns each way, which must show 32 tank cycles in every divider cycle, a vctrl that moves
with each step, and more offset taken back than the unstepped cycles drift. The codes come from
the emulated searches at each corner (trim 7, 2 and 12; band 3, 4 and 3). The stand-in carries the
VCO's own load on vctrl (1.06, 1.10 and 1.26 pF at tt, ss and ff), and the model's VCO follows
calibration's quadratic in the lock band (doc/model.md, Phase step).

The drawn ILFD core passes its own sign-off, `signoff run signoff/ilfd.toml`: no DRC violation in
the kit's KLayout deck or Magic's full rules, an LVS match, the capacitance extraction, its
free-running row (2.58, 2.46 and 2.70 GHz at code 0 against at least 2.4) and the layout fault.

Rows of the project's own, for cases of the design reviews (doc/design_review.rst):

| row | limit | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | bench |
|---|---|---|---|---|---|
| vco_swing (V, differential peak) | at least 1.2 | 1.360 | 1.185 (missed, pending) | 1.438 | vco |
| vco_reach_below, vco_reach_above (MHz) | at least 60 | 70.7, 77.7 | 69.3, 62.4 | 69.4, 92.5 | vco |
| vco_switch_stress (V) | at most 1.89 | 1.705 | 1.617 | 1.797 | vco |
| vco pushing (MHz/V, reported) | | -156 | -250 | -208 | vco |
| ilfd_switch_stress (V) | at most 1.89 | 1.80 | 1.71 | 1.89 | ilfd, extracted layout (the ILFD core's extraction) |
| ilfd_direction (points) | at most 0 | 0 | 0 | 0 | ilfd, extracted layout (the ILFD core's extraction) |
| ilfd_lock_low_kept, ilfd_lock_high_kept (GHz) | at most 4.62, at least 4.98 | 4.45, 5.07 | 4.53, 4.99 | 4.41, 5.11 | ilfd, extracted layout, worst over the trim codes the search can keep (7; 2 and 3; 12) |
| icp_r1 (V) | 2.739 to 3.027 | 2.958 | 2.835 | 3.006 | pfdcp |
| pfd_blind_zone (ns) | at most 0.6 | 0.427 | 0.533 | 0.341 | pfd |
| pfd_mismatch, pfd_switch_mismatch (ps) | -20 to 20 | 7.5, -7.2 | 10.5, -4.2 | 5.2, -5.8 | pfd |
| pfd_slip_1ns, pfd_slip_200ps | 1, 0 | 1, 0 | 1, 0 | 1, 0 | pfd |
| divider_ratio, divider_toggle (GHz) | 15.99 to 16.01, at least 2.6 | 16, 6.98 | 16, 5.04 | 16, 9.25 | divider |
| divider_edge, divider_tap_edge (ps) | at most 80, 100 | 45.7, 57.8 | 60.0, 74.5 | 37.6, 48.0 | divider |
| divider_current (uA) | at most 800 | 167.7 | 165.2 | 171.9 | divider |
| bandwidth_kept_low, bandwidth_kept_high (MHz) | at least 2.25, at most 3.75 | 2.92, 2.92 | 1.24 (missed, pending), 3.05 | 3.68, 3.68 | model, fitted with the ILFD core's extraction, over the bands the logic can keep (3; 3 and 4; 3) |
| phase_margin_kept (deg) | at least 55 | 61.8 | 61.5 | 57.9 | model, as bandwidth_kept_low |
| output_swing (mV, differential peak-to-peak) | at least 400 | 538 | 637 | 443 | outbuf |
| output_crossing (V) | at least 1.2 | 1.695 | 1.584 | 1.802 | outbuf |
| loop_preset_hold (mV) | at most 20 | 0.022 | 0.024 | 0.011 | loop (with the ILFD core's extraction), settling run |
| loop_release (mV) | at most 20 | 4.9 | 3.4 | 1.0 | loop (with the ILFD core's extraction), settling run |
| preset_voltage (V) | 0.83 to 0.87 | 0.855 | 0.853 | 0.851 | preset; 0.847 to 0.862 in 20 mismatch samples at tt (preset_mismatch) |
| preset_settling (ns) | at most 1070 | 617 | 935 | 417 | preset, from 0 V and from vdd |

At the crossings (slow models at -40 C, and fast models at 125 C and 1.71 V) every row that CI
keeps was met in run P: vco swing 1.256 and 1.321 V with coverage 4.624 to 5.606 and 4.348 to
5.023 GHz, bias irefs 21.1 and 28.7 uA, static phase error 3.8 and 8.0 ps.

`make crossings` ran on the tree at 253f8e7, whose cells are run P's, in 30 runs and 4783 CPU-s,
and 7 of them failed (Sweep: crossings, run M of the Howvane datasheet). It covers every
block's shortest bench and the loop at both crossings, and the bias, preset, vco, ilfd, pfdcp and
loop benches at the passive crossings (slow models with low R and C, fast models with high R and
C), with the ILFD core's extraction in the ilfd and loop benches and the schematic elsewhere. At the
slow and cold crossing every bench met its rows, and the loop locked. At the fast and hot crossing
the loop showed no lock, because the ILFD slips once after the 1 ns step up (33 tank cycles in a
divider cycle at trim 11 and band 6), and icp_r1 read 2.691 V. The loop locked at both passive
crossings. There the RF sinks missed bias_iref (34.6 and 18.6 uA). With fast models and high R and
C the vco bench gave no figure at -40 C and 1.89 V, where its 1.86 V start deck failed, its swing at
125 C and 1.71 V was 1.009 V, and icp_r1 read 3.091 V. With slow models and low R and C the lowest
band at -40 C reached only 4.683 GHz. The ILFD met every row at all four crossings, and every trim
code that the search can keep locked from 4.51 GHz or lower to 5.02 GHz or higher there. The
Howvane datasheet (Crossings) gives every figure with its run, and the misses stand in
signoff/pending.

Four faults are planted by signoff in copies of the project: the pump fault
(tests/faults/cp_dummy_unfollowed.patch) on static_phase_error, the logic fault
(tests/faults/sar_keeps_bit.patch) on logic_bench, the filter fault (tests/faults/lpf_r1_decade.patch)
on bandwidth, and the layout fault (tests/faults/ilfd_trim_wrong_cap.patch, in signoff/ilfd.toml),
which LVS catches. Run P caught all four. The pump fault took the static phase error to between
336 and 1667 ps over the three corners, the logic fault gave 44 failed checks, and the filter fault
took fc to between 5.55 and 7.11 MHz. LVS reported the capacitors of trim bits 0 and 1 swapped in
the layout fault.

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
tt), `make flow` (the logic through the OpenROAD flow), `make crossings` (each block's shortest bench
and the loop at slow models and -40 C, and at fast models, 125 C and 1.71 V, and the blocks that
passives set at slow models with low R and C and fast models with high R and C) and `make mismatch` (the
ILFD rows over 100 fixed-seed samples), which both record their runs in doc/sweeps/, and `make
behavioural-loop` (the loop on behavioural stand-ins, not a product figure).

## Status

This release completes the specification's blocks. The ILFD core is drawn and signed off on its
own, and every bench that holds it simulates its extraction. The loop calibrates itself and locks
on transistors at tt, ss and ff, and the model, fitted at each corner, agrees with the transistor
loop's step response. The output path has its bench (duty cycle under mismatch, swing, crossing
point and the jitter from supply ripple), the logic runs through the stock OpenROAD flow and meets
its timing and routing rows, and doc/datasheet.md gathers the results. The preset comes from a
bandgap reference that holds 0.85 V within 5 mV at the corners and under mismatch, and the band
search of the calibration benches reads the settled tank and keeps the nearer band by whole counts,
as the logic does. The ILFD and the loop are now judged at every trim code and band that the logic
can keep when each window reads its floor count or one more, and the VCO buffer's 1.3 mA follower
sinks and 0.33 pF onto the ILFD tail gate let every such trim code meet the ILFD rows at ss. Two
rows stand as out of reach with three recorded attempts each: vco_swing, 15 mV short at ss, and
bandwidth_kept_low, 1.24 MHz at ss in band 3. Every row that is not met, and every part not
finished, stands in signoff/pending with its reason and its best figure, and CI prints that list on
every run.

## CPU time

CPU seconds of each bench run (cpu_s in each run's log, the bench script with its ngspice and
Icarus runs), from run P, on eight cores:

| bench | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | other runs |
|---|---|---|---|---|
| vco | 95 | 78 | 100 | 85 and 97 at the slow and cold and the fast and hot crossings |
| ilfd (extracted core) | 97 | 150 | 123 | 86 to 95 for each of ten mismatch samples at tt |
| pfdcp | 94 | 88 | 103 | 108 and 101 at the crossings, and the pump fault reran it in 151 to 183 |
| pfd, divider | 44, 11 | 42, 11 | 53, 11 | |
| bias | | | | 6.5 and 5.3 at the crossings |
| logic | 22 | | | the logic fault reran it in 66 |
| model | 237 | 226 | 266 | the filter fault reran it in 250 to 285 |
| outbuf | 86 | 69 | 88 | 17 to 19 for each of ten mismatch samples at ss |
| loop | 405 | 388 | 425 | |

The simulation benches printed 80 CPU-minutes (ilfd 21, loop 20, model 12, pfdcp 8, vco 8, outbuf
7, the rest 3) and the fault reruns 23. The flow prints no cpu_s, and its steps' own logs give
about 13 CPU-minutes. The whole of `.ci/run`, with the flow, the layout and the tests, took 7105
CPU-s (6941 s user and 164 s system, 118 core-minutes) and 23 minutes of wall time by
/usr/bin/time, against the 160 core-minutes that the plan allows. The spec stage took 14 minutes
(813 s) and the faults stage 9 (540 s). Run P ran on a faster host than run N, the clean-clone run
of 8b8229f, and the same benches printed 2.2 to 2.7 times less cpu_s in run P (loop 405 against
1091 CPU-s at tt, vco 95 against 221). On run N's host the whole run took 16304 CPU-s (272
core-minutes) and 54 minutes of wall time, so the margin against the plan comes from the host rather than from the benches.
