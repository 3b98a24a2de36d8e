# Loop

The loop is `pll_core` in `analog/top/pll.spice`. It connects the leaves and holds no devices of
its own. The VCO tank (tankp, tankn) carries coil_vco and feeds vco_buf and cml_buf. vco_buf drives
the ILFD tail gate (inj), coil_ilfd hangs across the ILFD outputs with its centre tap on vdd, and
coil_shunt runs from lsh to vss. ilfd_buf squares the 2.4 GHz outputs for the TSPC chain
(`analog/top/divider.spice`), whose div output closes the loop through pfd, cp and lpf. The bias
cell sinks iref0 from vco_core, iref1 from vco_buf, iref2 from cml_buf and icp_ref from cp. iref3
to iref5 each end on a node of their own.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| en | in | enables bias, vco_core and cp together |
| preset | in | high holds vctrl at the preset divider's 0.85 V |
| ref_in | in | 150 MHz CMOS reference |
| band0, band1, band2 | in | VCO band code, LSB first |
| trim0 to trim3 | in | ILFD trim code, LSB first |
| outp, outn | out | CML output, 100 fF per side |
| div | out | 150 MHz divider output, also the PFD's div input |
| div8 | out | 300 MHz tap for the edge counter |
| slip | out | PFD slip pulses |
| vctrl | out | control voltage, brought out for the benches |

## Loop bench

The loop bench (`benches/loop.py`) starts the loop from preset codes and the preset voltage and
releases preset with a 1 ns phase error.

- The codes are fixed at band 4 and trim 6, the codes that the vco and ilfd benches' searches
  pick at tt. The bench does not search, so at ss and ff these codes are only a first guess.
- ref_in comes from a PWL source with 30 ps edges behind 50 ohm. outp and outn carry 100 fF each.
- The run starts from zero (uic) at full supply with vctrl and the C1 node at 0.85 V. An
  operating point at full supply needs gmin stepping, during which the kit's varactor model prints
  range errors that fail the run. A 30 fC pulse across each tank at 5 ns starts the oscillators.
- A preset run holds preset with the reference running and reads up and dn once. From that state
  and the edges the bench finds when the PFD is next neutral. The following reference edge is
  moved to 1 ns before the next div edge, and preset falls half-way between, with the pump idle.
  Both runs are equal up to that point, so the step lands within a few ps of 1 ns.
- Edges are measured in ngspice at vdd/2 and written as edge lists. vctrl and the supply current
  are written at 1 ns steps.

The whole transistor loop does not fit in 30 minutes a corner (see CPU time below), so the bench
makes two runs, and each figure belongs to one of them.

| figure | run | meaning |
|---|---|---|
| lock_error_ps | settling | largest ref_in to div offset over the last 32 reference cycles |
| settle_us | settling | time after release at which the offset last entered +-100 ps |
| vctrl_final_v | settling | vctrl over the last reference cycle |
| power_mw | transistor | vdd times the mean supply current over the last eight of the ten cycles |
| cycles_min, cycles_max | transistor | fewest and most tank cycles in one div cycle |
| correction_ps | transistor | offset at release less the offset ten cycles later |
| cpu_s | both | CPU time of the bench and its ngspice runs |

The settling run replaces vco_core, coil_vco, vco_buf, cml_buf, the ILFD and its buffer and the
TSPC chain with one phase-domain model (`oscillator_model` in
`benches/behavioural/loop_models.spice`). Its frequency at 0.85 V and its gain are fitted at the
corner from a short transistor run of vco_core with its coil, vco_buf, cml_buf and the ILFD gate
load, at 0.75 and 0.95 V in the chosen band. bias, pfd, cp and lpf stay on transistors. With no
4.8 GHz waveform the step is limited to 20 ps, and the run lasts 1.5 us after release.

The transistor run is the whole loop on transistors for ten reference cycles after the same kind
of phase step, at a step of 1/50 of the VCO cycle. Every div cycle must hold exactly 32 tank
cycles, and the offset must shrink.

## Results at tt_27C_1v80

From `signoff sim signoff/howvane.toml loop --corner tt_27C_1v80`, on the schematics:

| figure | value | run |
|---|---|---|
| lock_error_ps | 1 | settling |
| settle_us | 0.415 | settling |
| vctrl_final_v | 0.924 | settling |
| power_mw | 24.55 | transistor |
| cycles_min, cycles_max | 32, 32 | transistor |
| correction_ps | 855 | transistor |
| cpu_s | 1153 | both |

The oscillator fit gave 4.783 GHz at 0.85 V and 230 MHz/V in band 4, so lock needs 0.924 V. In
both runs div started 984 ps behind ref_in. In the settling run the offset first grew to 1.07 ns,
because vctrl was near 0.6 V at release (see `doc/failures/loop-preset-pump.md`), and then
settled without undershoot. In the transistor run vctrl was 1.07 V at release and peaked at
1.34 V, and the offset fell to 128 ps in ten cycles with 32 tank cycles in every div cycle. The
lock transient is `doc/plots/lock_transient.png`.

## Behavioural loop

`benches/behavioural/loop_models.spice` holds a stand-in with the ports of each leaf. The bench
runs any set of them in place of the leaves (`--models`, or LOOP_MODELS for the loop_behavioural
bench), and the rest as transistors. With all of them the loop has its intended values: Kvco 2 pi x
220 MHz/V at 4.8 GHz and 0.85 V, Icp 310 uA, R1 9.3 k, C1 25.7 pF and C2 1.33 pF, at 1/50 of the
VCO cycle. The flip-flops of the dividers are B-source latches, and those of the PFD are XSPICE
digital models.

A linear model of the same loop, with the PFD's half-period delay, gives fc 3.0 MHz and 61.4 deg
of phase margin. For a 0.98 ns step it predicts an undershoot of -149 ps at 0.19 us and entry into
+-100 ps at 0.30 us. The behavioural loop undershot to -131 ps at 0.19 us and settled at 0.28 us,
with lock_error_ps of 2.

Each leaf was swapped in for its stand-in as it arrived, with the rest behavioural.

| on transistors | result | lock_error_ps | settle_us |
|---|---|---|---|
| none | locks | 2 | 0.28 |
| tspc_div2 | locks | 1 | 0.33 |
| all but vco_buf, ilfd_core, coil_ilfd, coil_shunt, ilfd_buf | not finished, stopped at 30 min | | |
| all, ten cycles (transistor run) | 32 tank cycles in each div cycle, offset 984 to 128 ps | | |

## CPU time

| run | corner | CPU |
|---|---|---|
| behavioural loop, all stand-ins, 2.5 us | tt | 274 s |
| tspc_div2 on transistors, 2.5 us | tt | 689 s |
| all leaves but the ILFD path, 1.5 us after release | tt | stopped at 30 min in the settling run |
| loop bench, both runs | tt | 1153 s |

With every leaf but the ILFD path on transistors, a preset run simulated 140 ns in about 240 s,
1.7 CPU seconds a nanosecond at 1/50 of the VCO cycle. By that rate the whole loop would need
about 45 minutes a corner to settle, which is why the bench makes two runs.

## Open items

- The bench keeps the tt codes (band 4, trim 6) at every corner. In the CI run of this release ff
  locks in both runs (lock_error_ps 1, 32 tank cycles in every div cycle). At ss_125C_1v71, where
  the ilfd bench's calibration picks trim 2, the transistor run gives 33 to 34 tank cycles per div
  cycle and a growing offset, so lock_error_ps reads one reference period (6667 ps) and loop_lock
  is pending there. The bench is to take each corner's calibrated codes.
- Where the transistor run misses the count or the offset grows, lock_error_ps reads one
  reference period, so the settling run stands for lock only where the transistors divide and
  correct.
- The pump runs during preset, so the release state is not the preset voltage.
- step_error_pct, the comparison with the model, is not printed yet.
