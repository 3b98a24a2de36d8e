# Howvane datasheet

Howvane is an integer-N charge-pump PLL for the SkyWater SKY130 process at 1.8 V. It is hard IP
that makes the transmit clock of a serial-link transmitter. A 150 MHz reference is multiplied by
32. The first divider is a shunt-peaking injection-locked divider by two (ILFD), after H. Wu and
A. Hajimiri, "A 19GHz 0.5mW 0.35um CMOS Frequency Divider with Shunt-Peaking Locking-Range
Enhancement" (ISSCC 2001). The VCO drives the gate of the divider's tail device, and a shunt coil
with a series DC-block capacitor resonates the tail node near 4.8 GHz, which widens the locking
range. On-chip logic trims the ILFD, picks the VCO band and reports lock.

The IP has two parts: the analog macro `pll_core` (hand-written SPICE, ILFD core drawn) and the
calibration logic `howvane_logic` (synthesisable SystemVerilog at 75 MHz, placed and routed through
the stock OpenROAD flow on sky130hd).

## Features

- 4.8 GHz from a 150 MHz reference, fixed ratio of 32 (ILFD by two, then four TSPC stages by two)
- Output range 4.68 to 4.92 GHz at every corner, with the bands reaching 4.494 to 5.231 GHz or
  wider at each corner
- Complementary LC VCO with eight bands (3-bit MIM bank) and a MOS varactor
- Shunt-peaking ILFD with a 4-bit MIM trim bank, locking from 4.53 GHz or lower to 4.99 GHz or
  higher at every corner and every trim code that calibration can keep, on its extracted layout
- Tri-state PFD with a slip output, held in reset during preset, and a current-steering pump
  (310 uA) with a followed dummy branch, enabled four logic cycles before every release
- Passive second-order filter on kit resistors and MIM capacitors, preset to 0.85 V by a bandgap
  reference and buffer that hold 0.851 to 0.855 V at the corners (0.850 and 0.856 V at the
  crossings) and draw under 1 nA in lock
- Loop bandwidth (open-loop unity gain) 2.92 to 3.68 MHz with at least 57.9 deg of phase margin
  in the band that calibration's emulation keeps, and 1.24 MHz at ss_125C_1v71 when the logic
  keeps the band below it (Limitations)
- Lock from reset in 5.64 us at every corner, band and trim search included (model with the RTL)
- Random jitter of 0.492 ps rms, 10 kHz to 75 MHz, at typical (model estimate)
- 28.89 mW at typical, CML output buffer included
- CML output buffer into 100 fF per side, with 443 mV differential peak-to-peak or more, a
  crossing point of 1.58 V or higher and a duty cycle within 49.36 to 50.17 % over ten mismatch
  samples at ss
- Calibration logic with trim and band search, lock and loss-of-lock detection, a reference and
  divider watchdog, a calibration-fail flag and 16 byte-wide registers, routed on sky130hd with
  0.343 ns of setup and 0.114 ns of hold slack at 75 MHz (div8 at 300 MHz) over the slow and fast
  corners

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
settles 20.9 to 28.3 ps off at the corners (pfd bench, slow_ref_ps, schematic, run P of Runs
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
| VCO | vco_core, coil_vco | NMOS and low-Vt PMOS cross-coupled pairs on a tail of 62 units, 0.93 nH coil, 3-bit MIM band bank, four varactor slices on fixed offsets |
| VCO buffer | vco_buf | source followers on 1.3 mA sinks from both tank sides, one onto the ILFD tail gate through 0.33 pF, one onto an equal dummy |
| ILFD | ilfd_core, coil_ilfd, coil_shunt | NMOS pair on a 3.0 nH centre-tapped coil, tail gate injected, 4-bit MIM trim bank, 3.2 pF DC block to a 3.0 nH shunt coil |
| ILFD buffer | ilfd_buf | NMOS preamplifier and self-biased inverters, 2.4 GHz sine to CMOS |
| divider | tspc_div2 (four), div_buf | TSPC divide-by-two chain, div8 and div buffered out |
| PFD | pfd | tri-state, dynamic resettable flip-flops, slip when up or dn lasts past 0.43 to 0.77 ns over the corners, reset held while preset is high |
| pump | cp | cascoded source and sink of 310 uA steered between vctrl and a dummy node that a complementary follower holds at vctrl |
| filter | lpf | R1 9.3 k, C1 25.7 pF, C2 plate 0.23 pF (1.30 pF with the load on vctrl at tt), bandgap reference and unity-gain buffer behind a header that preset opens, holding vctrl and the C1 node at 0.85 V |
| output | cml_buf | two CML stages with kit resistor loads |
| logic | howvane_logic | sequencer at 75 MHz, edge counters at 300 MHz, slip catcher, watchdog, register block |

## Pins

### pll_core

| pin | direction | function | connects to |
|---|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground | |
| bias_en | in | enables the bias, and with it vco_buf, the ILFD tail and the pump reference | logic bias_en |
| vco_en | in | enables vco_core | logic vco_en |
| cp_en | in | enables the pump; rises four logic cycles before preset falls and falls as preset rises | logic cp_en |
| preset | in | high powers the preset reference, holds vctrl and the C1 node at its 0.85 V, and holds the PFD in reset | logic preset |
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
| cp_en | out | 1 | pump on, from four logic cycles before preset falls until preset rises |
| preset | out | 1 | holds vctrl at the preset voltage and the PFD in reset |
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
4. Release. cp_en rises as soon as the band is chosen, and preset falls four logic cycles (53 ns)
   later. The pump's sources take 10 to 16 ns to come up, and preset holds the PFD in reset
   meanwhile, so nothing moves vctrl before the release and the first pulse after it is full.
   Lock is declared after two successive 32-cycle windows within two edges of 256 that hold no
   slip.
5. Locked. A window four or more edges off 256, or slips in two successive windows, clears lock,
   sets lol and returns to the lock windows of step 4. preset stays low and the pump on.

Band and trim are found once, after reset release, and are not tracked. A large temperature change
after calibration can move 4.8 GHz out of the kept band, which sets lol and interrupts the clock
until the time-out's band step relocks. A reset recalibrates.

If lock is not reached 4 us after release, the band steps once toward the target with preset raised
and cp_en lowered for the RETRY wait, and then the trim steps through +1, -1, +2 and -2 with a new
band search each. Every release after a retry again has cp_en four cycles ahead. When no candidate
is left, cal_fail and cal_done are set, preset stays high and cp_en low. The watchdog, clocked by
div8, asserts lol when the logic clock stops for eight div8 cycles, and a window whose counters do
not report back within four logic cycles counts zero, so a stopped reference or divider cannot
leave lock set.

Note that preset must be held from reset. The preset reference draws current only while preset is
high. From 0 V and from vdd it brings vctrl and the C1 node within 10 mV of its voltage in 617, 935
and 417 ns at tt, ss and ff (preset_settling of the preset bench, schematic, run P), and vctrl in
938 and 715 ns at the slow and cold and the fast and hot crossings (preset_ns of the bias bench,
schematic, run P). The preset bench settled in 696 and 572 ns at the passive crossings (schematic,
run M). The band search, which first reads the VCO at the preset voltage, starts 1.93 us after reset
release, and the 1.07 us that the sequencer waits after it raises preset for a retry covers the
settling from either rail.

Timing in logic cycles of 13.3 ns, from the RTL (Calibration and lock logic, Timing):

| step | logic cycles | us |
|---|---|---|
| reset release through the synchronisers | 4 | 0.05 |
| bias start-up | 16 | 0.21 |
| trim search, 5 windows of 4 + 1 + 16 + 4 | 125 | 1.67 |
| band search, 4 windows of 4 + 1 + 32 + 4 | 164 | 2.19 |
| pump wake, cp_en ahead of preset | 4 | 0.05 |
| release, from reset release | 312 | 4.16 |
| each lock window after release | 37 | 0.49 |
| lock time-out after release | 300 | 4.00 |
| preset wait before a retry | 80 | 1.07 |

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | from | run |
|---|---|---|---|---|---|
| bias start-up (ns) | 32.6 | 37.1 | 28.9 | schematic, bias bench startup_ns | F |
| preset reference settling from 0 V and from vdd (ns) | 617 | 935 | 417 | schematic, preset bench settle_ns | P |
| settling after release to within 100 ps (us) | 0.170 | 0.609 | 0.103 | extracted, settling run of the loop bench, with the oscillator and dividers fitted at the corner | P |
| lock from reset release, worst of eight alignments (us) | 5.64 | 5.64 | 5.64 | model with the RTL in Icarus | P |

Lock from reset release is the model's figure, the RTL around the plant fitted at the corner. The
pump's four-cycle lead moves every release 53 ns later. At the crossings the bias started in 38.0
ns (slow and cold) and 32.0 ns (fast and hot) in run P (schematic).

## Runs

Each figure in the tables names one of these runs, or says that its source names none. "Schematic"
means the hand-written subcircuits with estimated wire loads. "Extracted" means the ILFD core
simulated from its drawn layout's extraction with parallel fingers folded, the other blocks from
their schematics. "Model" means the phase-domain model fitted at the corner to block runs made
there.

| run | command and tree | where it is recorded |
|---|---|---|
| P | the clean-clone run of `.ci/run` on commit 9d28ff6 with an empty HOME: `signoff run signoff/ilfd.toml` and `signoff run signoff/howvane.toml`, faults included; extracted ILFD core in the ilfd, model and loop benches, schematic elsewhere | README, Results and CPU time |
| N | the clean-clone run of `.ci/run` on commit 8b8229f, before the VCO buffer's 1.3 mA sinks and the rows over the trim codes and bands that the logic can keep: the same commands, run with nothing else on a slower host | README, CPU time |
| F | `signoff sim signoff/howvane.toml bias --corner CORNER` at the three corners, schematic, on the bias cell of this release (run P runs the bias bench at the crossings only) | VCO, output buffer and bias, Bias |
| J | the clean-clone run of `.ci/run` on the previous release (commit dad4c10) | README of that release, Results |
| K | `make mismatch`: `signoff sim signoff/howvane.toml ilfd --corner tt_27C_1v80 --samples 100` on the tree at 253f8e7, whose cells are run P's, extracted, 10397 CPU-s | Sweep: mismatch |
| M | `make crossings` on the tree at 253f8e7, whose cells are run P's: `signoff sim signoff/howvane.toml BENCH --samples 0` for every block's shortest bench and the loop at the two crossings, and the bias, preset, vco, ilfd, pfdcp and loop benches at slow models with low R and C (ss_125C_1v71_rc_low) and fast models with high R and C (ff_n40C_1v89_rc_high), run as `signoff sim build/signoff/sweeps/crossings.toml BENCH --corner CORNER --samples 0` from the configuration that the sweep writes to add these corners to signoff/howvane.toml; extracted ILFD core in the ilfd and loop benches, schematic elsewhere; 4783 CPU-s on the host of run P | Sweep: crossings |

Run P ended with SIGNOFF PASS for signoff/ilfd.toml and SIGNOFF OPEN for signoff/howvane.toml,
and `.ci/run` exited 0. The spec stage passed 65 of its 67 rows in 813 s of wall time. The two rows
left are vco_swing (1.18546 V) and bandwidth_kept_low (1.23871 MHz), both at ss_125C_1v71, which
signoff reads as unmet and recorded as out of reach, each with its three attempts as files of their
own (doc/failures/vco-swing/ and doc/failures/vco-gain-top/). The faults stage caught its three
faults in 540 s, and the layout fault of signoff/ilfd.toml was caught by LVS. The whole run took
23 minutes of wall time and 7105 CPU-s (118 core-minutes) by /usr/bin/time on eight cores.

Run N ended with the same verdicts, but with only vco_swing open, because the rows over the kept
codes and bands came after it. It took 54 minutes of wall time and 16304 CPU-s (272 core-minutes) by
/usr/bin/time on a slower host, where the same benches printed 2.2 to 2.7 times the cpu_s of run P.

The crossing runs add `--corner ss_125C_1v71 --at temp=-40` (slow and cold) or `--corner
ff_n40C_1v89 --at temp=125 --at vdd=1.71` (fast and hot at low supply) to the command. Run P makes
the crossings of the vco, bias and pfdcp benches, which rows of the project read. Run M adds the
other benches there and the passive crossings, which pair slow models with the low resistor and
capacitor corner and fast models with the high one (Crossings).

## Electrical characteristics

Min and max are taken over the three corners, with the corner in parentheses, and typ is
tt_27C_1v80. For a mismatch row they are taken over its samples, and for the flow's rows over the
flow's slow and fast Liberty corners. A row with corners named in its limit is judged there only,
but its figures are given at every corner where the bench printed them.

### Rows of the specification

| row (figure) | limit | min | typ | max | unit | from | run | status |
|---|---|---|---|---|---|---|---|---|
| vco_covers_low (vco.f_low_ghz) | at most 4.68 | 4.416 (ss) | 4.463 | 4.494 (ff) | GHz | schematic | P | met |
| vco_covers_high (vco.f_high_ghz) | at least 4.92 | 5.231 (ff) | 5.260 | 5.267 (ss) | GHz | schematic | P | met |
| vco_band_overlap (vco.overlap_min_pct) | at least 25 | 36.0 (ss) | 49.8 | 59.3 (ff) | % | schematic | P | met |
| ilfd_lock_low (ilfd.lock_low_ghz), emulated trim code | at most 4.62 | 4.41 (ff) | 4.45 | 4.53 (ss) | GHz | extracted | P | met |
| ilfd_lock_high (ilfd.lock_high_ghz), emulated trim code | at least 4.98 | 5.04 (ss) | 5.07 | 5.11 (ff) | GHz | extracted | P | met |
| ilfd_lock_low_mismatch, 10 samples at tt | at most 4.62 | 4.44 | | 4.52 | GHz | extracted | P | met |
| ilfd_lock_high_mismatch, 10 samples at tt | at least 4.98 | 5.06 | | 5.12 | GHz | extracted | P | met |
| jitter (model.rj_ps), 10 kHz to 75 MHz | at most 1.5 at tt | 0.390 (ff) | 0.492 | 0.619 (ss) | ps rms | model estimate, extracted | P | met |
| jitter_stretch (model.rj_ps) | at most 1.2 at tt, stretch | 0.390 (ff) | 0.492 | 0.619 (ss) | ps rms | model estimate, extracted | P | met |
| ref_spur (pfdcp.spur_dbc) | at most -42 at ss | -81.2 (ff) | -79.0 | -76.0 (ss) | dBc | schematic | P | met |
| static_phase_error (pfdcp.spe_max_ps), 0.40 to 1.30 V | at most 50 | 6.1 (ss) | 8.1 | 10.0 (ff) | ps | schematic | P | met |
| bandwidth (model.fc_mhz), band that calibration's emulation keeps | 2.25 to 3.75 | 2.92 (tt) | 2.92 | 3.68 (ff) | MHz | model, extracted | P | met |
| phase_margin (model.pm_deg), as bandwidth | at least 55 | 57.9 (ff) | 61.8 | 61.8 (tt) | deg | model, extracted | P | met |
| lock_time (model.lock_time_us) | at most 8 | 5.64 (tt, ss, ff) | 5.64 | 5.64 (tt, ss, ff) | us | model with the RTL in Icarus | P | met |
| power (loop.power_mw) | at most 36 at tt | 25.99 (ss) | 28.89 | 31.36 (ff) | mW | extracted, transistor run of the loop bench | P | met |
| loop_lock_typical (loop.lock_error_ps) | at most 100 at tt | 7.6 (ff) | 8.8 | 39.6 (ss) | ps | extracted, settling run with fitted oscillator and dividers, checked by transistor runs | P | met |
| loop_lock (loop.lock_error_ps) | at most 100 | 7.6 (ff) | 8.8 | 39.6 (ss) | ps | as loop_lock_typical | P | met |
| model_agrees (loop.step_error_pct) | at most 20 | 9.2 (tt) | 9.2 | 13.8 (ff) | % | model against the settling and transistor runs, extracted | P | met |
| logic_bench (logic.failures) | 0 | | 0 | | failed checks | RTL in Icarus around the model's plant | P | met |
| logic_reset (logic.unknown_outputs) | 0 | | 0 | | outputs | RTL in Icarus | P | met |
| flow_setup (flow.setup_slack_ns) | at least 0 | 0.343 (slow) | | 1.222 (fast) | ns | routed logic, 5 % derate | P | met |
| flow_hold (flow.hold_slack_ns) | at least 0 | 0.114 (fast) | | 0.319 (slow) | ns | routed logic, 5 % derate | P | met |
| flow_routed (flow.violations) | 0 | | 0 | | violations | routed logic | P | met |
| duty_cycle_stretch (outbuf.duty_pct), 10 samples at ss | 48 to 52, stretch | 49.36 | | 50.17 | % | schematic | P | met |
| ripple_jitter (outbuf.ripple_jitter_ps), 20 mV at 1 MHz | reported | 59.7 (ff) | 77.5 | 126.3 (ss) | ps peak-to-peak | schematic, with the model's loop | P | reported |
| ilfd_area (ilfd_core.area_um2) | reported | | 11956 | | um2 | drawn layout, bounding box | P | reported |

The drawn ILFD core's tail node carries about 0.12 pF more than the schematic, so its shunt
resonance sits 10 to 13 % below 4.8 GHz (ILFD and its buffers, Extracted against schematic). A
2.4 nH shunt coil, which puts the resonance back near the schematic's, was tried at ss_125C_1v71
with the earlier VCO buffer and moved the lock range from 4.58 to 4.99 GHz to 4.57 to 4.99 GHz,
because the pair's conductance rather than the tail capacitance takes most of the injected current
there. The coil stays at 3.0 nH.

### Rows of the project

These rows hold cases of the design reviews (Design review) that the specification's rows do not
reach on their own.

| row (figure) | limit | min | typ | max | unit | from | run | status |
|---|---|---|---|---|---|---|---|---|
| vco_swing (vco.swing_min_v), differential peak | at least 1.2 | 1.185 (ss) | 1.360 | 1.438 (ff) | V | schematic | P | missed at ss (1.185), out of reach with three recorded attempts, pending |
| vco_reach_below (vco.reach_below_min_mhz) | at least 60 | 69.3 (ss) | 70.7 | 70.7 (tt) | MHz | schematic | P | met |
| vco_reach_above (vco.reach_above_min_mhz) | at least 60 | 62.4 (ss) | 77.7 | 92.5 (ff) | MHz | schematic | P | met |
| vco_switch_stress (vco.switch_stress_v) | at most 1.89 | 1.617 (ss) | 1.705 | 1.797 (ff) | V | schematic | P | met |
| VCO supply pushing (vco.pushing_mhz_per_v), no row | reported | -250 (ss) | -156 | -156 (tt) | MHz/V | schematic | P | reported |
| icp_r1 (pfdcp.icp_r1_v) | 2.739 to 3.027 | 2.835 (ss) | 2.958 | 3.006 (ff) | V | schematic | P | met |
| ilfd_switch_stress (ilfd.switch_stress_v) | at most 1.89 | 1.71 (ss) | 1.80 | 1.89 (ff) | V | extracted | P | met |
| ilfd_direction (ilfd.direction_errors) | at most 0 | 0 | 0 | 0 | points | extracted | P | met |
| ilfd_lock_low_kept (ilfd.lock_low_kept_ghz), every trim code the search can keep | at most 4.62 | 4.41 (ff, code 12) | 4.45 (code 7) | 4.53 (ss, code 2) | GHz | extracted | P | met |
| ilfd_lock_high_kept (ilfd.lock_high_kept_ghz), every trim code the search can keep | at least 4.98 | 4.99 (ss, code 3) | 5.07 (code 7) | 5.11 (ff, code 12) | GHz | extracted | P | met |
| ilfd_free_top (free.f_free_ghz), every trim bit low | at least 2.4 | 2.4582 (ss) | 2.5768 | 2.6998 (ff) | GHz | extracted (Magic's flat netlist) | P | met |
| pfd_blind_zone (pfd.blind_zone_ns) | at most 0.6 | 0.341 (ff) | 0.427 | 0.533 (ss) | ns | schematic | P | met |
| pfd_mismatch (pfd.mismatch_ps) | -20 to 20 | 5.2 (ff) | 7.5 | 10.5 (ss) | ps | schematic | P | met |
| pfd_switch_mismatch (pfd.switch_mismatch_ps) | -20 to 20 | -7.2 (tt) | -7.2 | -4.2 (ss) | ps | schematic | P | met |
| pfd_slip_1ns (pfd.slip_1ns) | at least 1 | 1 | 1 | 1 | share of cycles | schematic | P | met |
| pfd_slip_200ps (pfd.slip_200ps) | at most 0 | 0 | 0 | 0 | share of cycles | schematic | P | met |
| divider_ratio (divider.div_ratio) | 15.99 to 16.01 | 16 | 16 | 16 | | schematic | P | met |
| divider_toggle (divider.toggle_max_ghz) | at least 2.6 | 5.04 (ss) | 6.98 | 9.25 (ff) | GHz | schematic | P | met |
| divider_edge (divider.div_edge_ps) | at most 80 | 37.6 (ff) | 45.7 | 60.0 (ss) | ps | schematic | P | met |
| divider_tap_edge (divider.div8_edge_ps) | at most 100 | 48.0 (ff) | 57.8 | 74.5 (ss) | ps | schematic | P | met |
| divider_current (divider.chain_ua) | at most 800 | 165.2 (ss) | 167.7 | 171.9 (ff) | uA | schematic | P | met |
| bandwidth_kept_low (model.fc_kept_min_mhz), every band the logic can keep | at least 2.25 | 1.24 (ss, band 3) | 2.92 (band 3) | 3.68 (ff, band 3) | MHz | model, extracted | P | missed at ss (1.24), out of reach with three recorded attempts, pending |
| bandwidth_kept_high (model.fc_kept_max_mhz), every band the logic can keep | at most 3.75 | 2.92 (tt, band 3) | 2.92 (band 3) | 3.68 (ff, band 3) | MHz | model, extracted | P | met |
| phase_margin_kept (model.pm_kept_min_deg), every band the logic can keep | at least 55 | 57.9 (ff, band 3) | 61.8 (band 3) | 61.8 (tt, band 3) | deg | model, extracted | P | met |
| output_swing (outbuf.swing_mv), differential peak-to-peak | at least 400 | 443 (ff) | 538 | 637 (ss) | mV | schematic | P | met |
| output_crossing (outbuf.crossing_v) | at least 1.2 | 1.584 (ss) | 1.695 | 1.802 (ff) | V | schematic | P | met |
| loop_preset_hold (loop.preset_hold_mv) | at most 20 | 0.011 (ff) | 0.022 | 0.024 (ss) | mV | settling run (pump, filter and bias on transistors), extracted | P | met |
| loop_release (loop.release_error_mv) | at most 20 | 1.02 (ff) | 4.87 | 4.87 (tt) | mV | settling run (pump, filter and bias on transistors), extracted | P | met |
| preset_voltage (preset.preset_v) | 0.83 to 0.87 | 0.851 (ff) | 0.855 | 0.855 (tt) | V | schematic, preset bench | P | met |
| preset_mismatch (preset.preset_v), 20 samples at tt | 0.83 to 0.87 | 0.847 | | 0.862 | V | schematic, preset bench | P | met |
| preset_settling (preset.settle_ns), from 0 V and from vdd | at most 1070 | 417 (ff) | 617 | 935 (ss) | ns | schematic, preset bench | P | met |

At ss_125C_1v71 the trim search can keep codes 2 and 3. Code 2 locks from 4.53 to 5.04 GHz and
code 3 from 4.48 to 4.99 GHz, so the ILFD's kept-code rows hold there with 90 and 10 MHz to spare.
The logic can keep bands 3 and 4 there. Band 4 locks at 0.656 V with 243.5 MHz/V (fc 3.05 MHz,
61.5 deg), and band 3 at 1.234 V with 88.8 MHz/V (fc 1.24 MHz, 62.0 deg), so bandwidth_kept_low
is missed (Limitations). At tt and ff one trim code and one band are kept.

### Rows at the crossings

The specification's ranges allow slow models at -40 C and 1.71 V (slow and cold) and fast models
at 125 C and 1.71 V (fast and hot). Run P judges these rows there, and every one is met.

| row | limit | slow and cold | fast and hot | unit | from | run |
|---|---|---|---|---|---|---|
| vco_swing_cold, vco_swing_hot | at least 1.2 | 1.256 | 1.321 | V | schematic | P |
| vco_covers_low_cold, vco_covers_low_hot | at most 4.68 | 4.624 | 4.348 | GHz | schematic | P |
| vco_covers_high_cold, vco_covers_high_hot | at least 4.92 | 5.606 | 5.023 | GHz | schematic | P |
| vco_band_overlap_cold, vco_band_overlap_hot | at least 25 | 36.7 | 60.9 | % | schematic | P |
| vco_reach_below_cold, vco_reach_below_hot | at least 60 | 76.6 | 66.7 | MHz | schematic | P |
| vco_reach_above_cold, vco_reach_above_hot | at least 60 | 72.5 | 89.1 | MHz | schematic | P |
| bias_iref_cold (least sink), bias_iref_hot (largest sink) | at least 20, at most 30 | 21.1 | 28.7 | uA | schematic | P |
| static_phase_error_slow_cold, static_phase_error_fast_hot | at most 50 | 3.8 | 8.0 | ps | schematic | P |

## Output path

The outbuf bench runs the VCO core, its buffer and the CML buffer into 100 fF per side at a lock
point that it finds by emulating the band search on the settled tank, keeping the band by whole
counts as the sequencer does (Output path, outbuf bench). It keeps the bands that calibration keeps
on pll_core. Figures from run P, schematic:

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| band, lock point (V) | 3, 0.971 | 4, 0.623 | 3, 0.948 |
| tank in the output run (GHz) | 4.801 | 4.803 | 4.801 |
| duty_pct (%) | 49.97 | 49.93 | 49.99 |
| duty_pct, 10 samples (%) | | 49.36 to 50.17, sigma 0.29 | |
| swing_mv, differential peak-to-peak (mV) | 538 | 637 | 443 |
| swing_mv, 10 samples (mV) | | 530 to 665 | |
| crossing_v (V) | 1.695 | 1.584 | 1.802 |
| crossing_v, 10 samples (V) | | 1.580 to 1.603 | |
| output buffer delay (ps) | 30.7 | 38.7 | 23.3 |
| ripple_jitter_ps, peak-to-peak (ps) | 77.5 | 126.3 | 59.7 |
| ripple_jitter_rms_ps (ps) | 27.4 | 44.7 | 21.1 |

The ripple jitter is taken with 20 mV of 1 MHz on every supply. It has three parts, added as
phasors:

| part | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| VCO pushing, read 25 to 30 ns after start (MHz/V) | -184.0 | -253.9 | -206.9 |
| loop's error transfer at 1 MHz (dB) | -10.0 | -8.5 | -13.2 |
| fc of the loop gain G (MHz) | 3.07 | 2.72 | 3.90 |
| VCO part (ps) | 77.6 | 126.4 | 59.7 |
| output buffer (ps/mV, ps) | -0.0044, 0.17 | -0.0063, 0.25 | -0.0036, 0.14 |
| VCO buffer, through G/(1+G) (ps) | 0.18 | 0.17 | 0.21 |
| total (ps) | 77.5 | 126.3 | 59.7 |

The VCO's pushing sets the figure, and the buffers add a few tenths of a picosecond. The delays of
the ILFD, the TSPC chain and the PFD with the supply, and the ripple on the pump, the filter and
the pump's bias, are not in it. The outbuf bench reads pushing at its own lock point, 25 to 30 ns
after start, and the vco bench in band 3 at 0.85 V from 3 to 6 ns, so the two differ (-184 and
-156 MHz/V at tt). G is built from the outbuf bench's own tank runs at its lock point, where the
gain at ff reads 284 MHz/V against the model bench's 266 MHz/V, so its fc of 3.90 MHz at ff is not
the bandwidth row's figure (3.68 MHz, model bench).

## Logic flow

howvane_logic goes through the stock OpenROAD flow on sky130hd, from synthesis to the routed GDS
and the flow's KLayout DRC (Logic flow). The routed block is then timed at each corner in a session
of its own, with every clock at its period (ref_clk 6.667 ns, div8 3.333 ns on both edges,
clk_logic 13.333 ns), a derate of 0.95 early and 1.05 late, and the register bus constrained
against the clk_logic pin. The flow's own stage reports and its IR-drop analysis are left out,
because the bench times the routed block itself and neither step writes to the layout. Figures
from run P:

| figure | slow (ss_100C_1v60, max extraction) | fast (ff_n40C_1v95, min extraction) |
|---|---|---|
| worst setup slack (ns) | 0.343 | 1.222 |
| worst hold slack (ns) | 0.319 | 0.114 |

The detailed router, the KLayout DRC and the antenna check each reported 0 violations. In run P
the flow's steps took about 13 CPU-minutes (user and system time from the steps' own logs, since
the bench prints no cpu_s), and about 9 minutes of wall time from the first step's log to the
timing reports, beside the other benches.

## Power by block

Supply currents of each block from its own bench, and the whole loop's power from the transistor
run of the loop bench. The block benches load and bias each block differently from the loop, so
their sum is not the loop's figure.

| block | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | unit | from | run |
|---|---|---|---|---|---|---|
| VCO core, preset band at 0.85 V | 5.76 | 5.66 | 5.67 | mA | schematic, vco bench core_ma | P |
| VCO buffer, at rest (two 1.3 mA follower sinks and the replicas) | 2.76 | 2.93 | 2.51 | mA | schematic, the operating point that the ilfd bench's 4.8 GHz run prints before the drive starts (vvco_buf) | P |
| ILFD core and buffer, in lock at 4.8 GHz | 3.01 | 2.48 | 3.63 | mA | extracted, ilfd bench current_ma | P |
| TSPC chain and its output buffers at 2.4 GHz | 167.7 | 165.2 | 171.9 | uA | schematic, divider bench chain_ua | P |
| PFD in lock, without the pump's drivers | 85.2 | 83.8 | 88.3 | uA | schematic, pfd bench pfd_ua | P |
| pump, enabled, ideal 31 uA reference | 0.72 at every corner | | | mA | schematic, Charge pump, Design notes (no run named) | |
| bias cell, enabled | 137.1 | 129.7 | 145.1 | uA | schematic, bias bench bias_ua | F |
| CML output buffer | about 3.0 | | | mA | schematic, VCO, output buffer and bias, Results (no run named) | |
| preset reference, while preset is high | 189 | 155 | 232 | uA | schematic, preset bench preset_ua | P |
| preset reference, preset low (in lock) | 0.013 | 0.22 | 0.011 | nA | schematic, preset bench off_na | P |
| logic | not run | not run | not run | mW | | |
| whole loop, locked, output loaded | 28.89 | 25.99 | 31.36 | mW | extracted, loop bench power_mw | P |

The VCO buffer's figure is its quiescent current, the only one that a bench prints for it. Its
sinks are constant currents and its outputs are AC coupled, so its mean current in lock should lie
near that figure, but it has not been measured. The 1.3 mA sinks add about 1.3 mA to the buffer
against the earlier 0.65 mA sinks, and the larger injection raises the ILFD's mean tail current, so
the whole loop at tt draws 28.89 mW against 25.58 mW with the earlier buffer (the failure note on
the ILFD's trim neighbour).

At the crossings the bias bench gave 114.8 and 151.7 uA for the bias cell and 155 and 200 uA for
the preset reference while preset is high (slow and cold, fast and hot, run P, schematic). The
preset reference replaces the preset divider of the previous release, which drew 64 to 100 uA while
preset was high.

## Plots

The plots come from `signoff sim` runs at tt_27C_1v80 with PLOT_DIR set (the commands of `make
plots`), made on the tree of the previous release after its run J, where they gave the same figures
as run J. The ILFD lock plot was drawn again with the VCO buffer of run P, and the others have not
been drawn again for this release. The VCO buffer's change moved the vco bench's frequencies by
3 MHz at most, and the layout has not changed, so the tuning curves and the layout still stand. The
lock transient and the phase noise come from the loop and model benches before the band search on
the settled tank and the bandgap preset, so they show the previous lock point and fit.

![VCO tuning at tt_27C_1v80, every band over the control window](plots/tuning_curves.png)

The tuning curves are the vco bench at tt_27C_1v80 on the schematic, read from the settled tank.
The bands reach 4.463 to 5.261 GHz.

![Lock after a 1 ns phase step at tt_27C_1v80](plots/lock_transient.png)

The lock transient is the loop bench at tt_27C_1v80 with the ILFD core's extraction: the settling
run from preset with a 1 ns phase error, and the two transistor runs started in lock and stepped
1 ns each way. It was drawn with the preset divider and the band search read from a plain start,
which locked in band 3 at 1.016 V with model_agrees at 10.7 %. This release locks in band 3 at
0.987 V with model_agrees at 9.2 % (run P, extracted).

![Phase noise by source at tt_27C_1v80, estimate](plots/phase_noise.png)

The phase noise is an estimate from .noise and the impulse sensitivity function, from the model
fitted at tt before the settled starts (0.49 ps rms, against 0.492 ps in run P). The pump dominates
below fc, through its flicker and in-band white noise, and the VCO above it.

![ILFD tank phase against the injection at tt_27C_1v80, trim code 7](plots/ilfd_lock.png)

The ILFD lock plot is the ilfd bench at tt_27C_1v80 on the extracted core, trim code 7, drawn by
`signoff sim signoff/howvane.toml ilfd -j 1 --samples 0 --corner tt_27C_1v80` with PLOT_DIR set on
the cells of run P (tree of commit 40befab). Its lock edges, 4.45 and 5.07 GHz, are run P's.

![ILFD core layout](plots/ilfd_layout.png)

The layout plot is drawn by the layout script. The drawn ILFD core is 82.25 by 145.36 um (11,956
um2, run P). The coils stay outside it as pi models, and the other blocks are not drawn.

## Mismatch

Run P simulates fixed-seed mismatch on the ILFD (10 samples at tt, extracted core), on the output
path (10 samples at ss, schematic) and on the preset reference (20 samples at tt, schematic).
`make mismatch` runs the ILFD rows over 100 samples at tt (run K, on this release's cells), and
every sample met both rows.

| figure | samples | min | max | unit | from | run |
|---|---|---|---|---|---|---|
| ilfd lock_low_ghz at tt | 10 | 4.44 | 4.52 | GHz | extracted | P |
| ilfd lock_high_ghz at tt | 10 | 5.06 | 5.12 | GHz | extracted | P |
| ilfd trim_code at tt | 10 | 6 | 7 | | extracted | P |
| ilfd current_ma at tt | 10 | 2.57 | 3.25 | mA | extracted | P |
| ilfd lock_low_ghz at tt | 100 | 4.43 | 4.52 | GHz | extracted | K |
| ilfd lock_high_ghz at tt | 100 | 5.05 | 5.12 | GHz | extracted | K |
| outbuf duty_pct at ss | 10 | 49.36 | 50.17 | % | schematic | P |
| outbuf swing_mv at ss | 10 | 530 | 665 | mV | schematic | P |
| outbuf crossing_v at ss | 10 | 1.580 | 1.603 | V | schematic | P |
| preset preset_v at tt | 20 | 0.847 | 0.862 | V | schematic | P |

Six ILFD samples of run P kept trim code 6 and four code 7, and every sample met ilfd_lock_low and
ilfd_lock_high by 100 MHz or more, with a mean of 4.482 and 5.090 GHz. A mismatch sample searches
the lock edges at its emulated trim code alone, so it prints neither the edges at the other codes
that the search can keep nor direction_errors and switch_stress_v, which are judged at the corners
(ILFD and its buffers, Run time). Five output samples kept band 4, as the nominal run at ss does,
and five kept band 3. Their lock points spread from 0.62 to 1.04 V. In the 100-sample sweep of run
K every sample met ilfd_lock_low and ilfd_lock_high, with a mean of 4.518 and 5.031 GHz and a sigma
of 29 and 17 MHz. The preset's 20 samples have a mean of 0.8536 V and a sigma of 3.9 mV, mostly
the match of the reference's output mirror to its mirror on the PTAT side (the failure note on the
preset bandgap, Attempt 3). The static phase error row is specified without mismatch.

## Crossings

The specification's ranges allow two crossings of the operating window, slow models at -40 C and
1.71 V (slow and cold) and fast models at 125 C and 1.71 V (fast and hot). Run P runs the vco, bias
and pfdcp benches there, where rows of the project read them (Rows at the crossings, above). Run M
runs every block's shortest bench and the loop at both crossings. It also runs the bias, preset,
vco, ilfd, pfdcp and loop benches at the passive crossings, slow models with low R and C (125 C,
1.71 V) and fast models with high R and C (-40 C, 1.89 V), where a bench whose rows name a
temperature is run at that temperature too. Its 30 runs took 4783 CPU-s, and 7 of them failed. The
ILFD core is extracted in the ilfd and loop benches, and every other figure is from the schematic.

The pll_core decks start the TSPC stages by initial condition, so the loop's operating point now
converges at the slow and cold crossing (the failure note on the loop's operating point at the
crossing). At tt only the figures of the stepped transistor runs moved, within their numerics
(drift_up_ps by 0.0007 ps).

### Slow and cold, fast and hot

| figure | slow and cold | fast and hot | run |
|---|---|---|---|
| VCO switch stress (V) | 1.606 | 1.630 | P |
| VCO gain at the preset (MHz/V) | 207 | 279 | P |
| VCO pushing (MHz/V) | -179 | -186 | P |
| VCO core current (mA) | 4.70 | 6.31 | P |
| bias icp_r1_v (V), limit 2.739 to 3.027 at the corners | 2.729 | 2.742 | P |
| preset reference (V), settling from 0 V and from vdd (ns) | 0.850, 938 | 0.856, 715 | P |
| pfdcp icp_r1_v (V), limit 2.739 to 3.027 | 2.954 | 2.691 (missed) | P |
| reference spur (dBc) | -81.2 | -72.5 | P |
| PFD blind zone (ns) | 0.533 | 0.427 | M |
| PFD mismatch, switch mismatch (ps) | 9.0, -15.9 | 9.2, -7.0 | M |
| PFD slip at 1 ns, at 0.2 ns | 1, 0 | 1, 0 | M |
| offset with 200 ps reference edges (ps) | -32.9 | -21.4 | M |
| div and div8 edges (ps) | 48.2, 62.7 | 49.9, 62.2 | M |
| TSPC toggle limit (GHz) | 5.59 | 7.08 | M |
| TSPC chain current (uA) | 153.7 | 171.9 | M |
| ILFD emulated trim code, lock range there (GHz) | 2, 4.48 to 5.11 | 11, 4.51 to 5.08 | M |
| lock_low_kept_ghz, lock_high_kept_ghz (GHz) with their codes, limits at most 4.62 and at least 4.98 | 4.48 at 2, 5.06 at 3 | 4.51 at 11, 5.04 at 12 | M |
| ILFD switch stress (V), direction errors | 1.71, 0 | 1.71, 0 | M |
| ILFD core and buffer current (mA) | 2.64 | 3.10 | M |
| output band, lock point (V) | 1, 0.875 | 6, 0.744 | M |
| output swing (mV), crossing point (V) | 496, 1.612 | 515, 1.602 | M |
| output duty cycle (%) | 49.95 | 49.98 | M |
| ripple_jitter_ps, peak-to-peak (ps) | 115.0 | 76.5 | M |
| loop trim, band, lock point (V) | 2, 1, 0.785 | 11, 6, 0.786 | M |
| loop fit fc (MHz), phase margin (deg) | 2.85, 62.9 | 3.46, 57.3 | M |
| loop lock_error_ps, limit 100 | 23.1 | 6667, no lock (missed) | M |
| model_agrees (%), limit 20 | 9.6 | 18.6 | M |
| loop release_error_mv, preset_hold_mv | 0.12, 0.030 | 6.40, 0.014 | M |
| loop power (mW) | 22.45 | 29.74 | M |

The ilfd and loop figures are with the extracted ILFD core, the others from the schematic. At the
slow and cold crossing every row of run M was met, the ILFD's kept-code rows among them. The loop
locked, and its step up was taken back by 140 ps against 6.5 ps of drift. At the fast and hot
crossing the ILFD met every row, and the loop and pfdcp benches missed rows:

- The loop showed no lock in run M. One divider cycle after the 1 ns step up held 33 tank cycles,
  so the ILFD slipped once (trim 11, band 6). The step moved vctrl by 340 mV, about 97 MHz at the
  fitted 285 MHz/V, which leaves the tank inside the ILFD's lock range at trim 11 (4.51 to 5.08
  GHz). It is the speed of the change that the ILFD does not follow, as in the transistor run made
  there by hand before (Loop, Results). Every other row of the loop bench was met there. The VCO
  buffer of this release puts 0.28 V of injection on the ILFD tail gate at tt against 0.21 V with
  its earlier 0.65 mA sinks, and the slip remains, so more injection of that size does not address
  it. A larger C2 against Icp x Kvco at that crossing has not been tried.
- icp_r1 read 2.691 V in the pfdcp bench, in run P and in run M (Limitations).

### Passive crossings

Figures are at the passive corner's own point unless the row or a parenthesis names another
temperature. All are from run M, the ilfd and loop benches' with the extracted ILFD core and the
others from the schematic.

| figure | limit | slow, low R and C (125 C, 1.71 V) | fast, high R and C (-40 C, 1.89 V) |
|---|---|---|---|
| bias_iref_cold, least RF sink at -40 C (uA) | at least 20 | 28.1 | 18.6 (missed) |
| bias_iref_hot, largest RF sink at 125 C and 1.71 V (uA) | at most 30 | 34.6 (missed) | 21.6 |
| preset reference (V), settling (ns) | 0.83 to 0.87, at most 1070 | 0.853, 696 | 0.851, 572 |
| VCO coverage (GHz) | at most 4.68, at least 4.92 | 4.525 to 5.223 (4.683, missed, to 5.459 at -40 C) | not measured (4.271 to 5.123 at 125 C, 1.71 V) |
| VCO swing (V) | at least 1.2 | 1.390 (1.497 at -40 C) | not measured (1.009, missed, at 125 C, 1.71 V) |
| VCO band overlap (%) | at least 25 | 49.99 (49.69 at -40 C) | not measured (52.13 at 125 C, 1.71 V) |
| VCO reach below and above the preset (MHz) | at least 60 | 69.8, 65.5 (74.8, 71.3 at -40 C) | not measured (73.6, 89.3 at 125 C, 1.71 V) |
| VCO switch stress (V) | at most 1.89 | 1.599 | not measured (1.658 at 125 C, 1.71 V) |
| VCO gain at the preset (MHz/V) | | 205 (200 at -40 C) | not measured (290 at 125 C, 1.71 V) |
| VCO pushing (MHz/V) | | -434 (-476 at -40 C) | not measured (-102 at 125 C, 1.71 V) |
| ILFD emulated trim code, lock range there (GHz) | at most 4.62, at least 4.98 | 11, 4.50 to 5.06 | 3, 4.48 to 5.07 |
| lock_low_kept_ghz, lock_high_kept_ghz (GHz) with their codes | at most 4.62, at least 4.98 | 4.50 at 11, 5.02 at 12 | 4.48 at 3, 5.07 at 3 |
| ILFD switch stress (V), direction errors | at most 1.89, at most 0 | 1.71, 0 | 1.89, 0 |
| pfdcp icp_r1_v (V) | 2.739 to 3.027 | 2.766 | 3.091 (missed) |
| static phase error (ps) | at most 50 | 2.8 (4.3 at -40 C) | 10.8 (10.0 at 125 C, 1.71 V) |
| reference spur (dBc) | at most -42 | -71.5 | -83.9 |
| loop trim, band, lock point (V) | | 11, 3, 0.850 | 3, 3, 0.894 |
| loop fit fc (MHz), phase margin (deg) | | 2.46, 59.8 | 3.81, 57.4 |
| loop lock_error_ps | at most 100 | 5.3 | 6.1 |
| model_agrees (%) | at most 20 | 9.3 | 13.8 |
| loop release_error_mv, preset_hold_mv | at most 20 | 2.80, 0.022 | 1.44, 0.007 |
| loop power (mW) | at most 36 | 31.34 | 24.58 |

The ILFD met every row at both passive crossings, and the loop locked there and met every row of
its bench. The misses are these:

- The RF sinks follow the resistor corner, because the constant-gm current goes as 1/R^2.
  bias_iref read 34.6 uA with low R and C at 125 C and 18.6 uA with high R and C at -40 C, against
  20 to 30 uA.
- With fast models and high R and C the vco bench gave no figure at -40 C and 1.89 V, where its
  1.86 V start deck failed ("out of range for cosh" in the kit's varactor model). The run at 125 C and 1.71 V swung 1.009 V against
  at least 1.2 V.
- With slow models and low R and C the lowest band at -40 C reached down only to 4.683 GHz, against
  at most 4.68 GHz.
- icp_r1 read 3.091 V with fast models and high R and C (Limitations).

The loop's own fit read fc 3.81 MHz with fast models and high R and C, above the 3.75 MHz of the
bandwidth row. That row is judged by the model bench, which run M does not include, so the
bandwidth there has not been judged.

## Limitations

These stand open in this release.

- The VCO's smallest swing at ss_125C_1v71 is 1.185 V differential peak (band 0 at 0.40 V), against
  at least 1.2 V (vco_swing). Three attempts are recorded against the row as out of reach (the
  failure note on the VCO bank and tail), and run P reads the row as unmet and out of reach (Runs).
  The larger band bank with 62 tail units is the release. A wider band switch with 64 tail units
  stopped ngspice in the operating point. A tail of 66 units at half the current density met the row
  with 1.253 V at ss, but it moved the bands 20 to 40 MHz down, so at ff_n40C_1v89 the loop locked
  at 0.76 V, where the gain is 282 MHz/V, and fc read 3.85 MHz against 3.75 MHz. More swing at ss
  needs a gain at the lock point that does not rise at ff.
- At ss_125C_1v71 the loop's bandwidth falls to 1.24 MHz in one of the two bands that the logic
  can keep, against at least 2.25 MHz (bandwidth_kept_low, model bench fitted with the ILFD core's
  extraction, run P). Bands 3 and 4 are about 97 MHz apart there, and a band window reads its floor
  count or one more with its phase. Band 4 reads 258 or 259 edges and band 3 253 or 254, so the
  sequencer keeps band 3 in six of the eight combinations. Calibration's emulation reads the floor
  and keeps band 4, where the loop locks at 0.656 V with 243.5 MHz/V and fc is 3.05 MHz. Band 3
  meets 4.8 GHz at 1.234 V, where the VCO's gain is 88.8 MHz/V, and fc there is 1.24 MHz with
  62.0 deg of phase margin. In the ten output samples at ss of run P five kept band 4 and five band
  3, with lock points from 0.62 to 1.04 V. The VCO's gain peaks near the preset and falls to about
  half at both ends of the range over which the lock point can spread, a band step and two counts
  (about 135 MHz at ss). Three attempts on the varactor slices are recorded against the row as out
  of reach (the failure note on the VCO gain over the lock range). The best read 1.52 MHz at ss and
  left the bandwidth row at ff only 0.012 MHz inside 3.75 MHz, so it was not kept. Meeting the row
  needs a loop gain that follows the VCO's, such as a pump current trimmed from counts taken at two
  control voltages during the band search, a calibration step that the design does not have.
- The tank's frequency rises for 50 to 150 ns after a plain start as vctrl, the tail gate and the
  varactor gates settle. The vco and outbuf benches, calibration's band windows and oscillator fit,
  and the VCO runs of the model and loop benches now start against that jump (the failure notes on
  the VCO's start drift and on calibration's window start). The fit's copies, which are kicked with
  1.2 pC, still read 70 and 107 MHz above the band trials at the two crossings.
- 20 mV of 1 MHz supply ripple gives 77.5, 126.3 and 59.7 ps peak-to-peak at the output at tt, ss
  and ff (ripple_jitter, reported, schematic, run P). The VCO's pushing sets it, since 1 MHz lies
  inside the loop's bandwidth, where the loop takes off only 8 to 13 dB. The tail current carries
  the pushing, because the tail runs near triode and its reference follows the supply. Three
  attempts to hold it (a replica mirror, a tail at half the current density, and a tail held by
  feedback) are recorded in the failure note on the VCO's supply pushing, and none was kept. The
  third lowered the settled pushing to -96, -161 and -129 MHz/V, but its loop settles 25 to 30 ns
  after the tank starts, so the vco bench read it unsettled (-455 MHz/V at ss) and vco_reach_above
  was missed. Settled, its tail still follows iref, which rises about 25 %/V with the supply at ss.
  With slow models and low R and C the vco bench read -434 MHz/V at 125 C and -476 MHz/V at -40 C
  (run M, schematic), and the outbuf bench has not run there.
- At the fast and hot crossing the loop showed no lock in run M (schematic, with the ILFD core
  extracted), because the ILFD slips once after the 1 ns step up, where one divider cycle held 33
  tank cycles at trim 11 and band 6 (Crossings). The VCO buffer's larger injection did not remove
  the slip, and a larger C2 against Icp x Kvco has not been tried.
- At the passive crossings run M (schematic) missed bias_iref at both, 34.6 uA with low R and C at
  125 C and 18.6 uA with high R and C at -40 C, since the RF sinks go as 1/R^2. With fast models
  and high R and C the vco bench gave no figure at -40 C and 1.89 V, where its 1.86 V start deck
  failed, and its run at 125 C and 1.71 V swung 1.009 V. With slow models and low R and C the
  lowest band at -40 C reached only 4.683 GHz. The ILFD met every row at all four crossings (run M,
  extracted). The loop locked at both passive crossings, but the bandwidth row has not been judged
  there (Crossings).
- At the fast and hot crossing the preset switches leaked 0.4 uA into vctrl in lock with the preset
  divider in place, about 7 ps of static phase offset at that pump current (the failure note on the
  model's filter leak). It has not been measured there with the bandgap reference.
- Icp x R1 follows vdd by design, because the pump reference is half of the bias cell's supply
  across 25 units of R1's resistor. Its ideal value is 2.736 V at 1.71 V and 3.024 V at 1.89 V,
  against 2.739 to 3.027 V, and the bias bench read 2.729 V at the slow and cold crossing (run P).
  The row holds at the three corners only. The pfdcp bench read 2.691 V at the fast and hot
  crossing (run P, pump 319.7 uA, R1 8.42 k), where run J read 2.807 V, and 3.091 V with fast
  models and high R and C (run M, schematic). The pump adds a spread of its own, since the ratio of
  its charge slope to its DC current moves by 10 % over the corners and crossings (0.981 at the
  fast and hot crossing). A pump reference from a bandgap of the bias cell's own, 0.85 V across 24.5 units of
  R1's resistor, met every pfdcp row at the corners and both crossings (2.753 to 2.999 V), and with
  the coupled varactor slices below every row of the loop bench at the three corners. The model
  bench's divider chain noise deck then lost its operating point at ff_n40C_1v89, so the cell was
  taken back before the release's CI run (the failure note on the pump reference's supply). With a
  10 G rshunt in the model's three noise decks that hold the bias cell, the model bench at ff then
  met every row with both changes (fc 3.40 MHz, 58.1 deg, jitter 0.429 ps), after run N had
  started. The bias cell stands in the history as commit fdba355, taken back by 8b8229f, and the branch
  that held both changes with the rshunt lines was not kept. Both crossings keep under 1 % of
  margin with it.
- The VCO gain at the preset is 235, 202 and 257 MHz/V at tt, ss and ff (207 and 279 at the
  crossings, schematic, run P), outside the planned 220 MHz/V within 12 %, because the kit scales
  the varactor's capacitance step by 0.84 at ss and 1.18 at ff. The model is fitted to the measured
  gain at each corner, and fc and phase margin hold in the band that calibration's emulation keeps
  (the band kept at ss, above). Varactor slices 3 and 4 behind
  coupling capacitors of 1.5 and 1.7 times their largest capacitance gave 222, 208 and 216 MHz/V
  (216 and 240 at the crossings) with every vco row held. With the bandgap pump reference the loop
  bench met every row at the three corners on them, but the model bench has not run at ff with
  them and the release's bias cell, so they were taken back before the release's CI run (the
  failure note on the VCO gain at the corners). They stand in the history as commit b62573d, taken
  back by 31b9d41.
- The logic's routed block has not been through LVS, since the flow's own LVS step fails as
  installed, and its power has not been estimated.
- In run P the simulation benches printed 80 CPU-minutes (ilfd 21, loop 20, model 12, pfdcp 8,
  vco 8, outbuf 7, the rest 3), the flow's steps took about 13 more and the reruns of the faults
  stage 23. The whole run took 118 core-minutes by /usr/bin/time, against the 160 that the plan
  allows, and 23 minutes of wall time, with 813 s for the spec stage and 540 s for the faults stage
  on eight cores. Run P's host is faster than run N's, where the same benches printed 2.2 to 2.7
  times as much cpu_s (loop 1091 against 405 CPU-s at tt, vco 221 against 95) and the whole run took
  272 core-minutes. The margin against the plan therefore comes from the host. Cheaper ilfd benches
  (a shorter settle, runs started from a neighbouring run's state) were tried and changed the lock
  edges, so none is in this release.
- The whole transistor loop takes 21 to 43 minutes a corner to settle, so lock is shown by a
  settling run with the oscillator and dividers as stand-ins fitted at the corner, and by two
  transistor runs started in lock and stepped 1 ns each way.
- Random jitter and phase noise are estimates from .noise and the impulse sensitivity function,
  since ngspice has no periodic noise analysis. rj_ps carries a numerical spread of about 6 % at tt.
