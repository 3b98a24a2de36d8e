# Howvane datasheet

Howvane is an integer-N charge-pump PLL for the SkyWater SKY130 process at 1.8 V. It is hard IP
that makes the transmit clock of a serial-link transmitter. A 150 MHz reference is multiplied by
32. The first divider is a shunt-peaking injection-locked divider by two (ILFD), after H. Wu and
A. Hajimiri, "A 19GHz 0.5mW 0.35um CMOS Frequency Divider with Shunt-Peaking Locking-Range
Enhancement" (ISSCC 2001). The VCO drives the gate of the divider's tail device, and a shunt coil
with a series DC-block capacitor resonates the tail node near 4.8 GHz, which widens the locking
range. On-chip logic trims the ILFD, picks the VCO band and reports lock.

The IP has two parts: the analog macro `pll_core` (hand-written SPICE, ILFD core drawn) and the
calibration logic `howvane_logic` (synthesisable SystemVerilog, 75 MHz).

## Features

- 4.8 GHz from a 150 MHz reference, fixed ratio of 32 (ILFD by two, then four TSPC stages by two)
- Output range 4.68 to 4.92 GHz at every corner, with the bands reaching 4.491 to 5.120 GHz or
  wider at each corner
- Complementary LC VCO with eight bands (3-bit MIM bank) and a MOS varactor
- Shunt-peaking ILFD with a 4-bit MIM trim bank, locking from 4.58 GHz or lower to 4.99 GHz or
  higher at every corner on its extracted layout
- Tri-state PFD with a slip output, current-steering pump (310 uA) with a followed dummy branch,
  passive second-order filter on kit resistors and MIM capacitors, preset of vctrl
- Loop bandwidth (open-loop unity gain) 2.85 to 3.52 MHz with at least 57.8 deg of phase margin
- Lock from reset in 5.59 us, band and trim search included (model with the RTL)
- Random jitter of 0.555 ps rms, 10 kHz to 75 MHz, at typical (model estimate)
- 25.44 mW at typical, CML output buffer included
- Calibration logic with trim and band search, lock and loss-of-lock detection, a reference and
  divider watchdog, a calibration-fail flag and 16 byte-wide registers

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.80 | 1.89 | V |
| temperature | -40 | 27 | 125 | C |
| reference frequency at ref_in | | 150 | | MHz |
| reference 10 to 90 % edge at ref_in | | | about 50 | ps |
| load on outp and outn | | 100 | | fF each |
| control voltage window (vctrl) | 0.40 | 0.85 (preset) | 1.30 | V |

A reference with slower edges is read late by the PFD's input buffer. With 200 ps edges the loop
settles 20.3 to 27.9 ps off at the corners (pfd bench, slow_ref_ps, schematic, run D5 of Runs
below).

The figures below are given at three corners. Each sets coil_q, the quality factor of every coil's
pi model.

| corner | process | vdd (V) | temperature (C) | resistors and capacitors | coil_q |
|---|---|---|---|---|---|
| tt_27C_1v80 | tt | 1.80 | 27 | nominal | 11 |
| ss_125C_1v71 | ss | 1.71 | 125 | high | 10 |
| ff_n40C_1v89 | ff | 1.89 | -40 | low | 12 |

## Block diagram

```
 ref_in 150M -> PFD -up/dn-> CP -> LPF --vctrl--> VCO 4.8G -+-> CML buf -> outp/outn (100 fF/side)
                 ^   |                ^ preset     ^ band   +-> VCO buf -inj-> ILFD /2 <- trim
                 |   slip                                                        | 2.4G
                 +-- div 150M <-- TSPC /2 x4 <-- ILFD buf <----------------------+
                                     |
                                     div8 300M
 howvane_logic, clocked at ref/2, takes ref, div8 and slip and drives
 bias_en, vco_en, cp_en, preset, band[2:0] and trim[3:0]
```

| block | cell | function |
|---|---|---|
| bias | bias | constant-gm bias, six 25 uA sinks for the RF blocks, pump reference of vdd/2 across 25 units of R1's resistor |
| VCO | vco_core, coil_vco | NMOS and low-Vt PMOS cross-coupled pairs, 0.93 nH coil, 3-bit MIM band bank, four varactor slices on fixed offsets |
| VCO buffer | vco_buf | source followers from both tank sides, one onto the ILFD tail gate, one onto an equal dummy |
| ILFD | ilfd_core, coil_ilfd, coil_shunt | NMOS pair on a 3.0 nH centre-tapped coil, tail gate injected, 4-bit MIM trim bank, 3.2 pF DC block to a 3.0 nH shunt coil |
| ILFD buffer | ilfd_buf | NMOS preamplifier and self-biased inverters, 2.4 GHz sine to CMOS |
| divider | tspc_div2 (four), div_buf | TSPC divide-by-two chain, div8 and div buffered out |
| PFD | pfd | tri-state, dynamic resettable flip-flops, slip when up or dn lasts past 0.43 to 0.77 ns over the corners |
| pump | cp | cascoded source and sink of 310 uA steered between vctrl and a dummy node that a complementary follower holds at vctrl |
| filter | lpf | R1 9.3 k, C1 25.7 pF, C2 plate 0.23 pF (1.34 pF with the load on vctrl at tt), preset divider to 0.85 V at 1.8 V |
| output | cml_buf | two CML stages with kit resistor loads |
| logic | howvane_logic | sequencer at 75 MHz, edge counter, slip catcher, watchdog, register block |

## Pins

### pll_core

| pin | direction | function | connects to |
|---|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground | |
| bias_en | in | enables the bias, and with it vco_buf, the ILFD tail and the pump reference | logic bias_en |
| vco_en | in | enables vco_core | logic vco_en |
| cp_en | in | enables the pump; must be low while preset is high | logic cp_en |
| preset | in | high holds vctrl and the C1 node at the preset divider's voltage | logic preset |
| ref_in | in | 150 MHz CMOS reference, edges of about 50 ps or faster | reference, also logic ref_clk |
| band0, band1, band2 | in | VCO band code, LSB first; the frequency rises with the code | logic band[2:0] |
| trim0 to trim3 | in | ILFD trim code, LSB first; the frequency falls as the code rises | logic trim[3:0] |
| outp, outn | out | CML output to the serializer's clock load, 100 fF per side | transmitter |
| div | out | 150 MHz divider output, the PFD's div input | |
| div8 | out | 300 MHz tap for the edge counter | logic div8 |
| slip | out | PFD slip pulses | logic slip |
| vctrl | out | control voltage, brought out for test | |

### howvane_logic

| pin | direction | width | function |
|---|---|---|---|
| ref_clk | in | 1 | 150 MHz reference |
| div8 | in | 1 | 300 MHz divider tap, asynchronous, counted on both edges |
| slip | in | 1 | PFD slip pulses, asynchronous |
| rst_n | in | 1 | asynchronous reset, released synchronously in each clock domain |
| clk_logic | out | 1 | 75 MHz logic clock (ref_clk divided by two), the timing reference of the register bus |
| addr | in | 4 | register address |
| wdata | in | 8 | write data |
| we | in | 1 | write enable |
| rdata | out | 8 | read data, registered |
| band | out | 3 | VCO band |
| trim | out | 4 | ILFD trim |
| bias_en | out | 1 | bias on |
| vco_en | out | 1 | VCO on |
| cp_en | out | 1 | pump on, only while preset is low |
| preset | out | 1 | holds vctrl at the preset voltage |
| lock | out | 1 | loop locked |
| lol | out | 1 | lock was lost or the reference stopped, held until cleared through STATUS |
| cal_done | out | 1 | calibration ended, with lock or with cal_fail |
| cal_fail | out | 1 | no trim code locked the ILFD; the loop is left open at the preset |

After reset bias_en, vco_en and cp_en are low, preset is high, band is 4 and trim is 8.

## Registers

addr, wdata and we are sampled on the rising edge of clk_logic, so a host drives them from the
falling edge with half a logic cycle (6.7 ns) of setup and hold. rdata shows the addressed register
from the rising edge after the address. The register block leaves reset on the second rising edge
of clk_logic after rst_n rises, and the bus may be used from the third. A transfer issued earlier is
lost. Writes to CODES, COUNT_LO and COUNT_HI are ignored. A setting takes effect at its next use, so
it must be written before the step that reads it.

| addr | name | access | reset | contents |
|---|---|---|---|---|
| 0x0 | STATUS | read, bit 1 write 1 to clear | 0x00 | bit 0 lock, bit 1 lol, bit 2 cal_done, bit 3 cal_fail, bit 4 reference stopped |
| 0x1 | CODES | read | 0x48 | bits 6:4 band, bits 3:0 trim |
| 0x2 | COUNT_LO | read | 0x00 | count of the last window, bits 7:0 |
| 0x3 | COUNT_HI | read | 0x00 | count of the last window, bits 12:8 |
| 0x4 | BIAS_CYCLES | read, write | 16 | bias start-up, logic cycles |
| 0x5 | SETTLE_CYCLES | read, write | 4 | wait after each code change before a search window, logic cycles |
| 0x6 | TRIM_WINDOW | read, write | 16 | trim window, logic cycles |
| 0x7 | TRIM_TARGET | read, write | 128 | trim target, div8 edges |
| 0x8 | ILFD_OFFSET | read, write | 0xFF (-1) | signed offset added to TRIM_TARGET, for the shift between the free-running frequency and the centre of the locking range |
| 0x9 | BAND_WINDOW | read, write | 32 | band and lock window, logic cycles |
| 0xA | BAND_TARGET_LO | read, write | 0x00 | band and lock target, bits 7:0 |
| 0xB | BAND_TARGET_HI | read, write | 0x01 | band and lock target, bits 11:8 (default 256 edges) |
| 0xC | THRESHOLDS | read, write | 0x42 | bits 3:0 lock tolerance (2 edges), bits 7:4 loss-of-lock threshold (4 edges) |
| 0xD | RETRY | read, write | 0x52 | bits 3:0 least count movement between the final band and its neighbour (2 edges), bits 7:4 wait after preset is raised again, in units of 16 logic cycles (80 cycles, 1.07 us) |
| 0xE | TIMEOUT_LO | read, write | 0x2C | lock time-out after release, bits 7:0 (default 300 logic cycles, 4.0 us) |
| 0xF | TIMEOUT_HI | read, write | 0x01 | lock time-out, bits 11:8 |

## Start-up and calibration

The sequencer runs once from reset release. div8 is counted on both edges (600 M edges a second in
lock), each edge with its own counter and window synchroniser, so a 16-cycle trim window resolves
0.78 % and a 32-cycle band window 0.39 %.

1. Bias start-up. bias_en rises in the first logic cycle and the sequencer waits BIAS_CYCLES.
2. Trim search, with the VCO off and preset high. The ILFD free-runs. A 4-bit successive
   approximation on TRIM_TARGET + ILFD_OFFSET (127 edges) is followed by one window on the
   neighbouring code, and the nearer code is kept.
3. Band search, with the VCO on and preset high. A 3-bit successive approximation on BAND_TARGET
   (256 edges) is followed by one window on the neighbouring band. If the counts of the two differ
   by less than two edges, the ILFD is taken as unlocked and the next trim candidate is tried.
4. Release. preset falls and cp_en rises in the same cycle. Lock is declared after two successive
   32-cycle windows within two edges of 256 that hold no slip.
5. Locked. A window four or more edges off 256, or slips in two successive windows, clears lock,
   sets lol and returns to step 4.

If lock is not reached 4 us after release, the band steps once toward the target with preset raised
for the RETRY wait, and then the trim steps through +1, -1, +2 and -2 with a new band search each.
When no candidate is left, cal_fail and cal_done are set, preset stays high and cp_en low. The
watchdog, clocked by div8, asserts lol when the logic clock stops for eight div8 cycles, and a
window whose counters do not report back within four logic cycles counts zero, so a stopped
reference or divider cannot leave lock set.

Note that preset must be held from reset. The preset divider charges C1 to within 10 mV in 0.74,
0.97 and 0.56 us at tt, ss and ff (preset_ns of the bias bench, schematic, from the failure note on
the preset's settling, which names no run). The band search, which first reads the VCO at the
preset voltage, starts 1.93 us after reset release.

Timing in logic cycles of 13.3 ns, from the RTL (Calibration and lock logic, Timing):

| step | logic cycles | us |
|---|---|---|
| reset release through the synchronisers | 4 | 0.05 |
| bias start-up | 16 | 0.21 |
| trim search, 5 windows of 4 + 1 + 16 + 4 | 125 | 1.67 |
| band search, 4 windows of 4 + 1 + 32 + 4 | 164 | 2.19 |
| release, from reset release | 308 | 4.10 |
| each lock window after release | 37 | 0.49 |
| lock time-out after release | 300 | 4.00 |
| preset wait before a retry | 80 | 1.07 |

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | from | run |
|---|---|---|---|---|---|
| bias start-up (ns) | 32.6 | 37.1 | 28.9 | schematic, bias bench | D4 |
| settling after release to within 100 ps (us) | 0.156 | 0.556 | 0.210 | schematic, settling run of the loop bench | D7 |
| lock from reset release, worst of eight alignments (us) | 5.59 | 5.59 | 5.59 | model with the RTL in Icarus | A (tt, ss), B (ff) |

The pump's current sources come up 10 to 16 ns after cp_en, so the first one or two up pulses after
release are weak (see Limitations).

## Runs

Each figure in the tables names one of these runs, or says that its source names none. "Schematic"
means the hand-written subcircuits with estimated wire loads. "Extracted" means the ILFD core
simulated from its drawn layout's extraction with parallel fingers folded, the other blocks from
their schematics. "Model" means the phase-domain model fitted at the corner to block runs made
there.

| run | command and tree | where it is recorded |
|---|---|---|
| A | `signoff run signoff/howvane.toml`, the clean-clone run of `.ci/run` for this release; extracted ILFD core in the ilfd, model and loop benches, schematic elsewhere | README, Results |
| B | `signoff sim signoff/howvane.toml model --corner ff_n40C_1v89` and `signoff sim signoff/howvane.toml loop --corner ff_n40C_1v89` on this release's tree after the load sweep was mended (run A stopped there) | README, Results; the failure note on the load sweep with the pump's output floating |
| C | `signoff run signoff/ilfd.toml` on the re-centred drawn core | README; ILFD and its buffers, Sign-off and Extracted against schematic |
| D1 | `signoff sim signoff/howvane.toml divider --corner CORNER`, schematic | TSPC divider chain, Results |
| D2 | `signoff sim signoff/howvane.toml vco --corner CORNER`, schematic | VCO, output buffer and bias, Results |
| D3 | `signoff sim signoff/howvane.toml ilfd --corner CORNER --samples 0` (extracted) and `--corner tt_27C_1v80 --samples 10` (schematic) | ILFD and its buffers, Results and Extracted against schematic |
| D4 | `signoff sim signoff/howvane.toml bias --corner CORNER`, schematic | VCO, output buffer and bias, Bias |
| D5 | `signoff sim signoff/howvane.toml pfd --corner CORNER`, schematic | Phase-frequency detector, Results |
| D6 | `signoff sim signoff/howvane.toml pfdcp --corner CORNER`, schematic | Charge pump, pfdcp bench |
| D7 | `signoff sim signoff/howvane.toml loop --corner CORNER`, schematic blocks, before C2's plate was cut to 0.23 pF | Loop, Results |

The crossing runs add `--corner ss_125C_1v71 --at temp=-40` (slow and cold) or `--corner
ff_n40C_1v89 --at temp=125 --at vdd=1.71` (fast and hot at low supply) to the same commands.

## Electrical characteristics

Min and max are taken over the three corners, with the corner in parentheses, and typ is
tt_27C_1v80. For a mismatch row they are taken over its samples. A row with corners named in its
limit is judged there only, but its figures are given at every corner where they were printed.

### Rows of the specification

| row (figure) | limit | min | typ | max | unit | from | run | status |
|---|---|---|---|---|---|---|---|---|
| vco_covers_low (vco.f_low_ghz) | at most 4.68 | 4.484 (ss) | 4.491 | 4.491 (tt, ff) | GHz | schematic | A | met |
| vco_covers_high (vco.f_high_ghz) | at least 4.92 | 5.120 (ff) | 5.191 | 5.248 (ss) | GHz | schematic | A | met |
| vco_band_overlap (vco.overlap_min_pct) | at least 25 | 47.7 (ss) | 58.4 | 66.3 (ff) | % | schematic | A | met |
| ilfd_lock_low (ilfd.lock_low_ghz) | at most 4.62 | 4.47 (ff) | 4.50 | 4.58 (ss) | GHz | extracted | A | met |
| ilfd_lock_high (ilfd.lock_high_ghz) | at least 4.98 | 4.99 (ss) | 5.02 | 5.05 (ff) | GHz | extracted | A | met |
| ilfd_lock_low_mismatch, 10 samples at tt | at most 4.62 | 4.49 | | 4.58 | GHz | extracted | A | met |
| ilfd_lock_high_mismatch, 10 samples at tt | at least 4.98 | 5.01 | | 5.06 | GHz | extracted | A | met |
| jitter (model.rj_ps), 10 kHz to 75 MHz | at most 1.5 at tt | 0.424 (ff) | 0.555 | 0.581 (ss) | ps rms | model estimate | A (tt, ss), B (ff) | met |
| jitter_stretch (model.rj_ps) | at most 1.2 at tt, stretch | 0.424 (ff) | 0.555 | 0.581 (ss) | ps rms | model estimate | A (tt, ss), B (ff) | met |
| ref_spur (pfdcp.spur_dbc) | at most -42 at ss | -81.6 (ff) | -78.8 | -76.0 (ss) | dBc | schematic | A | met |
| static_phase_error (pfdcp.spe_max_ps), 0.40 to 1.30 V | at most 50 | 6.0 (ss) | 8.0 | 9.7 (ff) | ps | schematic | A | met |
| bandwidth (model.fc_mhz) | 2.25 to 3.75 | 2.85 (tt) | 2.85 | 3.52 (ff) | MHz | model | A (tt, ss), B (ff) | met |
| phase_margin (model.pm_deg) | at least 55 | 57.8 (ff) | 61.5 | 61.8 (ss) | deg | model | A (tt, ss), B (ff) | met |
| lock_time (model.lock_time_us) | at most 8 | 5.59 | 5.59 | 5.59 | us | model with the RTL in Icarus | A (tt, ss), B (ff) | met |
| power (loop.power_mw) | at most 36 at tt | 23.18 (ss) | 25.44 | 27.49 (ff) | mW | extracted, transistor run of the loop bench | A (tt, ss), B (ff) | met |
| loop_lock_typical (loop.lock_error_ps) | at most 100 at tt | 5.6 (ff) | 7.8 | 34.4 (ss) | ps | settling run with fitted oscillator and dividers, checked by transistor runs (extracted) | A (tt, ss), B (ff) | met |
| loop_lock (loop.lock_error_ps) | at most 100 | 5.6 (ff) | 7.8 | 34.4 (ss) | ps | as loop_lock_typical | A (tt, ss), B (ff) | met |
| model_agrees (loop.step_error_pct) | at most 20 | 15.5 (tt) | 15.5 | 19.3 (ss) | % | model against the settling and transistor runs | A (tt, ss), B (ff) | met |
| logic_bench (logic.failures) | 0 | | 0 | | failed checks | RTL in Icarus around the model's plant, 15 cases | A | met |
| logic_reset (logic.unknown_outputs) | 0 | | 0 | | outputs | RTL in Icarus | A | met |
| flow_setup (flow.setup_slack_ns) | at least 0 | not yet run | not yet run | not yet run | ns | | | not yet run |
| flow_hold (flow.hold_slack_ns) | at least 0 | not yet run | not yet run | not yet run | ns | | | not yet run |
| flow_routed (flow.violations) | 0 | not yet run | not yet run | not yet run | violations | | | not yet run |
| duty_cycle_stretch (outbuf.duty_pct), 10 samples at ss | 48 to 52, stretch | not yet run | not yet run | not yet run | % | | | not yet run |
| ripple_jitter (outbuf.ripple_jitter_ps), 20 mV at 1 MHz | reported | not yet run | not yet run | not yet run | ps | | | not yet run |
| ilfd_area (ilfd_core.area_um2) | reported | | 11956 | | um2 | drawn layout, bounding box | C | reported |

The output path also has two figures with no row yet:

| figure | limit | min | typ | max | unit | from | run |
|---|---|---|---|---|---|---|---|
| output swing, 100 fF per side | | not yet run | not yet run | not yet run | V differential peak-to-peak | | |
| output crossing point | | not yet run | not yet run | not yet run | V | | |

### Rows of the project

These rows hold cases of the design reviews (Design review) that the specification's rows do not
reach on their own.

| row (figure) | limit | min | typ | max | unit | from | run | status |
|---|---|---|---|---|---|---|---|---|
| vco_swing (vco.swing_min_v), differential peak | at least 1.2 | 1.321 (ss) | 1.534 | 1.620 (ff) | V | schematic | A | met |
| vco_reach_below (vco.reach_below_min_mhz) | at least 60 | 72.2 (ff) | 76.4 | 76.4 (tt) | MHz | schematic | A | met |
| vco_reach_above (vco.reach_above_min_mhz) | at least 60 | 64.2 (ss) | 76.4 | 90.4 (ff) | MHz | schematic | A | met |
| vco_switch_stress (vco.switch_stress_v) | at most 1.89 | 1.606 (ss) | 1.690 | 1.781 (ff) | V | schematic | A | met |
| VCO supply pushing (vco.pushing_mhz_per_v), no row | reported | -373 (ss) | -240 | -136 (ff) | MHz/V | schematic | A | reported |
| icp_r1 (pfdcp.icp_r1_v) | 2.739 to 3.027 | 2.848 (ss) | 2.967 | 3.009 (ff) | V | schematic | A | met |
| ilfd_switch_stress (ilfd.switch_stress_v) | at most 1.89 | 1.71 (ss) | 1.80 | 1.89 (ff) | V | extracted | A | met |
| ilfd_direction (ilfd.direction_errors) | at most 0 | 0 | 0 | 0 | points | extracted | A | met |
| ilfd_free_top (free.f_free_ghz), every trim bit low | at least 2.4 | 2.4582 (ss) | 2.5767 | 2.6995 (ff) | GHz | extracted (Magic's flat netlist) | C | met |
| pfd_blind_zone (pfd.blind_zone_ns) | at most 0.6 | 0.341 (ff) | 0.427 | 0.533 (ss) | ns | schematic | A | met |
| pfd_mismatch (pfd.mismatch_ps) | -20 to 20 | 4.7 (ff) | 6.6 | 10.5 (ss) | ps | schematic | A | met |
| pfd_switch_mismatch (pfd.switch_mismatch_ps) | -20 to 20 | -6.5 (tt) | -6.5 | -4.3 (ss) | ps | schematic | A | met |
| pfd_slip_1ns (pfd.slip_1ns) | at least 1 | 1 | 1 | 1 | share of cycles | schematic | A | met |
| pfd_slip_200ps (pfd.slip_200ps) | at most 0 | 0 | 0 | 0 | share of cycles | schematic | A | met |
| divider_ratio (divider.div_ratio) | 15.99 to 16.01 | 16 | 16 | 16 | | schematic | D1 | met |
| divider_toggle (divider.toggle_max_ghz) | at least 2.6 | 5.04 (ss) | 6.98 | 9.25 (ff) | GHz | schematic | D1 | met |
| divider_edge (divider.div_edge_ps) | at most 80 | 37.6 (ff) | 45.7 | 60.0 (ss) | ps | schematic | A | met |
| divider_tap_edge (divider.div8_edge_ps) | at most 100 | 48.0 (ff) | 57.8 | 74.5 (ss) | ps | schematic | A | met |
| divider_current (divider.chain_ua) | at most 800 | 165.2 (ss) | 167.7 | 171.9 (ff) | uA | schematic | D1 | met |
| loop_preset_hold (loop.preset_hold_mv) | at most 20 | 0.22 (ff) | 0.69 | 1.16 (ss) | mV | settling run (pump, filter and bias on transistors) | A (tt, ss), B (ff) | met |
| loop_release (loop.release_error_mv) | at most 20 | 0.84 (tt) | 0.84 | 42.1 (ff) | mV | settling run | A (tt, ss), B (ff) | missed at ss (40.4) and ff (42.1), pending |

### Rows at the crossings

The specification's ranges allow slow models at -40 C and 1.71 V (slow and cold) and fast models
at 125 C and 1.71 V (fast and hot). These rows are kept in CI.

| row | limit | slow and cold | fast and hot | unit | from | run |
|---|---|---|---|---|---|---|
| vco_swing_cold, vco_swing_hot | at least 1.2 | 1.475 | 1.438 | V | schematic | A |
| vco_covers_low_cold, vco_covers_low_hot | at most 4.68 | 4.632 | 4.398 | GHz | schematic | A |
| vco_covers_high_cold, vco_covers_high_hot | at least 4.92 | 5.477 | 5.006 | GHz | schematic | A |
| vco_band_overlap_cold, vco_band_overlap_hot | at least 25 | 46.1 | 68.0 | % | schematic | D2 |
| vco_reach_below_cold, vco_reach_below_hot | at least 60 | 81.3 | 70.6 | MHz | schematic | D2 |
| vco_reach_above_cold, vco_reach_above_hot | at least 60 | 66.3 | 93.9 | MHz | schematic | D2 |
| bias_iref_cold (least sink), bias_iref_hot (largest sink) | at least 20, at most 30 | 21.1 | 28.7 | uA | schematic | A |
| static_phase_error_slow_cold, static_phase_error_fast_hot | at most 50 | 3.6 | 8.5 | ps | schematic | A |

## Power by block

Supply currents of each block from its own bench, and the whole loop's power from the transistor
run of the loop bench. The block benches load and bias each block differently from the loop, so
their sum is not the loop's figure.

| block | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | unit | from | run |
|---|---|---|---|---|---|---|
| VCO core, preset band at 0.85 V | 6.87 | 6.29 | 6.88 | mA | schematic, vco bench core_ma | D2 |
| VCO buffer | 1.36 to 1.61 over the corners | | | mA | schematic, the failure note on the VCO buffer's sinks (no run named) | |
| ILFD core and buffer, in lock at 4.8 GHz | 2.50 | 2.19 | 2.90 | mA | extracted, ilfd bench current_ma | D3 |
| TSPC chain and its output buffers at 2.4 GHz | 167.7 | 165.2 | 171.9 | uA | schematic, divider bench chain_ua | D1 |
| PFD in lock, without the pump's drivers | 85.1 | 83.6 | 88.3 | uA | schematic, pfd bench pfd_ua | D5 |
| pump, enabled, ideal 31 uA reference | 0.72 at every corner | | | mA | schematic, Charge pump, Design notes (no run named) | |
| bias cell, enabled | 137.1 | 129.7 | 145.1 | uA | schematic, bias bench bias_ua | D4 |
| CML output buffer | about 3.0 | | | mA | schematic, VCO, output buffer and bias, Results (no run named) | |
| preset divider, only while preset is high | 80 | not yet run | 100 | uA | schematic, the failure note on the preset's settling | |
| logic | not yet run | not yet run | not yet run | mW | | |
| whole loop, locked, output loaded | 25.44 | 23.18 | 27.49 | mW | extracted, loop bench power_mw | A (tt, ss), B (ff) |

## Plots

![VCO tuning at tt_27C_1v80, every band over the control window](plots/tuning_curves.png)

The tuning curves are the vco bench at tt_27C_1v80 on the schematic (run D2).

![Lock after a 1 ns phase step at tt_27C_1v80](plots/lock_transient.png)

The lock transient is the loop bench at tt_27C_1v80 (run D7, schematic blocks, before C2's plate
was cut): the settling run from preset with a 1 ns phase error, and the two transistor runs stepped
1 ns each way. It has not been drawn again from run A.

![Phase noise by source at tt_27C_1v80, estimate](plots/phase_noise.png)

The phase noise is an estimate from .noise and the impulse sensitivity function, from the model
fitted at tt before C2's plate was cut (0.54 ps rms in its legend). The release fit gives 0.555 ps
(run A). The pump dominates below fc, through its flicker and in-band white noise, and the VCO
above it.

![ILFD tank phase against the injection at tt_27C_1v80, trim code 7](plots/ilfd_lock.png)

The ILFD lock plot is the ilfd bench at tt_27C_1v80 on the schematic core, the nominal run of the
mismatch command (run D3).

![ILFD core layout](plots/ilfd_layout.png)

The drawn ILFD core is 82.25 by 145.36 um (11,956 um2). The coils stay outside it as pi models,
and the other blocks are not drawn.

## Mismatch

Fixed-seed mismatch has been run on the ILFD alone.

| figure | samples | min | max | unit | from | run |
|---|---|---|---|---|---|---|
| ilfd lock_low_ghz at tt | 10 | 4.49 | 4.58 | GHz | extracted | A |
| ilfd lock_high_ghz at tt | 10 | 5.01 | 5.06 | GHz | extracted | A |
| ilfd lock_low_ghz at tt | 10 | 4.48 | 4.52 | GHz | schematic | D3 |
| ilfd lock_high_ghz at tt | 10 | 5.01 | 5.05 | GHz | schematic | D3 |
| ilfd current_ma at tt | 10 | 2.09 | 2.85 | mA | schematic | D3 |
| output duty cycle at ss | 10 | not yet run | not yet run | % | | |

On the schematic every sample chose trim code 7, with no direction error and a switch stress of
1.80 V. The static phase error row is specified without mismatch. The preset divider's spread under
mismatch has not been run. A bandgap preset that was tried in its place spread with a sigma of
51 mV over 20 samples at tt and was not kept (the failure note on the preset bandgap).

## Crossings

Each block's shortest bench was run once at both crossings outside CI (`make crossings`), and the
vco, bias and pfdcp benches keep them as rows in CI (above). The figures are from the schematic
unless the row says otherwise.

| figure | slow and cold | fast and hot | run |
|---|---|---|---|
| VCO switch stress (V) | 1.589 | 1.621 | D2 |
| VCO gain at the preset (MHz/V) | 193 | 283 | D2 |
| VCO pushing (MHz/V) | -403 | -278 | D2 |
| bias icp_r1_v (V), limit 2.739 to 3.027 at the corners | 2.729 | 2.742 | D4 |
| pfdcp icp_r1_v (V) | 2.961 | 2.814 | D6 |
| reference spur (dBc) | -80.9 | -72.4 | D6 |
| PFD blind zone (ns) | 0.533 | 0.405 | D5 |
| PFD mismatch, switch mismatch (ps) | 9.0, -16.2 | 9.2, -7.1 | D5 |
| PFD slip at 1 ns, at 0.2 ns | 1, 0 | 1, 0 | D5 |
| div and div8 edges (ps) | 48.2, 62.7 | 49.9, 62.2 | D1 |
| TSPC toggle limit (GHz) | 5.59 | 7.08 | D1 |
| ILFD lock range, schematic core (GHz) | 4.51 to 5.06 | 4.52 to 5.04 | D3 crossing runs |
| ILFD lock range, extracted core (GHz) | 4.55 to 5.04 | 4.55 to 5.03 | a cheaper ilfd bench not in this release |
| loop lock | none | none | D7 crossing runs |

The loop does not show lock at either crossing. At the slow and cold crossing the settling run's
oscillator fit is about 30 MHz off at the 0.63 V lock point, so the transistor run's correction of
the 1 ns step down is not told from its drift. At the fast and hot crossing the ILFD slipped one
cycle when the step raised vctrl by about 0.3 V. The crossings of passives against transistors
(slow models with low R and C, fast models with high R and C) have not been run.

## Limitations

These stand open in this release.

- The logic has not been through the OpenROAD flow. Its setup and hold slack at 75 MHz and its
  routing are not known.
- The output path has no bench yet. The CML buffer's swing, crossing point and duty cycle into 100
  fF per side, and the jitter under 20 mV of 1 MHz supply ripple, have not been measured with this
  VCO core. This datasheet leaves those cells and the flow's cells as not yet run.
- vctrl at release sits 40.4 mV (ss) and 42.1 mV (ff) from 0.85 V, against 20 mV, because the preset
  divider's tap is a fixed share of vdd. Holding the pump off during preset was not enough, and a
  bandgap preset held 0.85 V at the corners but spread too far under mismatch and moved the ss lock
  point, so the divider stays. A trimmed or much larger reference is still needed.
- The loop shows no lock at either crossing, the extracted ILFD has been run at the crossings only
  on a cheaper bench outside this release, and the crossings of passives against transistors have
  not been run.
- Icp x R1 follows vdd by design. Its ideal value is 2.736 V at 1.71 V and 3.024 V at 1.89 V,
  against 2.739 to 3.027 V, and the bias bench read 2.729 V at the slow and cold crossing (run D4).
  The row holds at the three corners only.
- The VCO gain at the preset is 235, 209 and 262 MHz/V at tt, ss and ff (193 and 283 at the
  crossings, run D2), outside the planned 220 MHz/V within 12 %. The model is fitted to the measured
  gain at each corner, and fc and phase margin still hold.
- The VCO moves -240 MHz/V with the supply at tt and -373 MHz/V at ss (run A). No row bounds it
  until the output path's ripple jitter row reads it.
- The drawn ILFD core's tail node carries about 0.12 pF more than the schematic, so its shunt
  resonance sits 10 to 13 % below 4.8 GHz (4.14, 3.89 and 4.52 GHz at tt, ss and ff, from AC runs of
  the extracted tail node in ILFD and its buffers, Extracted against schematic). The lock rows hold,
  with 10 MHz to spare above lock_high at ss. The DC block or the shunt coil is still to be retuned
  to the drawn tail.
- The pump's sources come up 10 to 16 ns after cp_en, so the first one or two up pulses after
  release are weak (settling runs at tt and ss, the failure note on the pump's wake). preset alone
  does not stop the pump, so raising cp_en earlier needs the PFD held in reset or the pump's
  switches held open while preset is high.
- CI takes about 300 core-minutes for the benches and 60 more for the faults, against the 160 that
  the plan allows. A cheaper ilfd bench is kept out of this release until its reduced direction
  check is accepted by the design review.
- The ilfd bench still writes its ngspice decks from Python, where every other bench runs plain
  decks.
- The whole transistor loop takes 21 to 43 minutes a corner to settle, so lock is shown by a
  settling run with the oscillator and dividers as stand-ins fitted at the corner, and by two
  transistor runs started in lock and stepped 1 ns each way.
- Random jitter and phase noise are estimates from .noise and the impulse sensitivity function,
  since ngspice has no periodic noise analysis. rj_ps carries a numerical spread of about 6 % at tt.
