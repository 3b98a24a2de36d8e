# Phase-frequency detector

The PFD (`analog/pfd.spice`) is a tri-state detector built from two dynamic resettable
flip-flops. ref_in sets the up flip-flop and div sets the down flip-flop on their rising edges.
When both are set, a NAND of their set nodes drives the reset, and both clear. The reset loop
itself holds up and dn high together for about 140 to 230 ps, which removes the dead zone without a
delay line. While preset is high the reset is held, so up and dn stay low whatever reaches the
inputs, and the logic can enable the pump ahead of the release.

Each flip-flop has two nodes. arm is charged while the clock is low and cleared by reset. hold
falls on the rising clock edge when arm is high, and stays low until reset. A weak keeper holds
hold in either state, so a stopped clock leaves the outputs static.

ref_in and div pass through identical two-inverter buffers with equal loads, so the flip-flops
fire together when the two pins are aligned. Each set node drives a pair of outputs. up comes
through two inverters and upb through a transmission gate and one inverter, and a weak
cross-coupled pair pulls their crossings together. dn and dnb are built the same way.

slip is asserted when up or dn stays high longer than four delay stages. Each set node is ANDed
with its own delayed copy, and the two results are ORed.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ref_in | in | 150 MHz CMOS reference from outside the IP, about 2 fF |
| div | in | 150 MHz CMOS divider output, about 2 fF |
| preset | in | high holds the PFD in reset, with up and dn low; the logic's preset, which also holds the loop filter |
| up | out | high while ref_in leads, to the pump's driver of its up dump switch (PMOS) |
| upb | out | complement of up, to the pump's driver of its up switch (PMOS), which sources current into vctrl while upb is low |
| dn | out | high while div leads, to the pump's driver of its down switch (NMOS) |
| dnb | out | complement of dn, to the pump's driver of its down dump switch (NMOS) |
| slip | out | high while up or dn lasts longer than the slip delay, and held high when a clock stops |

## Design notes

- The output drivers were sized for the pump's switch gates (32 fF on up and upb, 17 fF on dn
  and dnb). The pump now drives each switch through two inverters of its own, so each output sees
  the pump's first inverter (1 and 2 um) and its 5 fF wire. We kept the drivers. A taper scaled
  down to the new load, with the same P/N ratios, doubled the width mismatch at tt (6.5 to 15.7 ps)
  and the pair skew (15 to 34 ps). What sets the pump's charge is the pulse at the switch gates,
  whose upb and dn widths match within 7 ps at every corner.
- preset acts on the reset NAND only. A PMOS in series with its pull-ups opens them and a minimum
  NMOS pulls both_b low, so reset stays high. The PMOS is not in the path that sets the overlap of
  up and dn (both set nodes high, both_b falling, reset rising), the NMOS adds only its minimum
  drain to it, and the input buffers and flip-flops are untouched. Against the cell without them, reset_ps, mismatch_ps and
  switch_mismatch_ps moved by 1.3 ps at most at tt, ss and ff, and the pump's static phase error
  at tt (pfdcp bench) by 0.16 ps at most over the control window.
  The series PMOS slows the end of each reset, and with it the blind zone, so it is 24 um, four
  times both pull-ups. At 12 um the blind zone at ss_125C_1v71 grew from 0.533 to 0.555 ns, and
  24 um brings it back to 0.533 ns. Holding the pump's switches open instead would have put a gate
  in each of the pump's four switch drivers, in the paths that set each pulse's charge.
- An edge that arrives while reset is high is lost, because arm is cleared and cannot charge once
  the clock has risen. The bench measures this blind zone on both inputs. A 3 um NAND and 2 um arm
  PMOS took it from 0.64 ns to 0.53 ns at ss_125C_1v71 (doc/failures/pfd-blind-zone.md).
- The buffer delay grows with the input edge time. With 200 ps edges on ref_in and 50 ps on div,
  the PFD sees ref_in late by 21 to 28 ps at the corners and 33 ps at the slow and cold crossing
  (slow_ref_ps), and the loop would settle with that static phase error. ref_in must therefore arrive with edges as fast as div's, about 50 ps.
- slip fires for pulses longer than 0.58 ns at tt, 0.43 ns at ff_n40C_1v89 and 0.77 ns at
  ss_125C_1v71. A 0.2 ns phase error keeps the longer pulse at 0.36 to 0.46 ns, below every one
  of these. Close to the threshold the slip pulse can be a runt, so the logic must take slip
  through a synchroniser.
- The DC solution at ff_n40C_1v89 leaves both hold nodes at mid-rail. They resolve into the reset
  state within 1.3 ns, and a clock edge that arrives earlier can be lost. The pfd bench starts
  every copy reset by initial condition. Other benches must do the same or start their clocks
  after 2 ns.

## Results

The pfd bench runs seven PFD copies in one transient (the deck `benches/decks/pfd_cases.sp`). Each has
its own supply, 150 MHz clocks with 50 ps edges behind 100 ohm on both pins, and 5 fF for the
logic's slip pin. Each output drives a copy of the pump's own driver for that switch (two inverters)
and the switch itself, with the switch channels held at the lock point. The copies are the
subcircuits of `benches/decks/pfd_load.spice`, and the bench checks them device for device against
analog/cp.spice before every run, so it stops when the pump changes and its copy does not. The pins
are aligned (lock), or ref_in leads by 1 ns and 0.2 ns, or div leads by the same. The sixth copy is
aligned but has 200 ps edges on ref_in. The seventh has ref_in 1 ns ahead and preset high until
17.5 ns, between the third and fourth reference edges. The bench fails if up, dn or slip crosses
vdd/2 while preset is high, or if up does not pulse once in each cycle after it falls. Three
reference cycles are measured after two to settle.
mismatch_ps is taken at the PFD's outputs and switch_mismatch_ps at the pump's switch gates.

The blind zone is searched in three more transients of eight copies each
(`benches/decks/pfd_blind.sp`, one .param line for each copy's delay), whose outputs drive only the
pump's first inverters. In each copy one output (up or dn) was set a cycle before. The other
input's edge resets it, and the next edge on its own input follows a given delay later. That edge
is seen when the output is high halfway to the following reset. The first transient spreads the
delays over 0 to 1.6 ns, and each later one spreads four copies inside the bracket that the one
before left, which resolves the zone to about 20 ps. blind_zone_ns is the larger of the two sides.

Figures from the schematic, each from `signoff sim signoff/howvane.toml pfd --corner CORNER`, the last
two columns with `--corner ss_125C_1v71 --at temp=-40` and `--corner ff_n40C_1v89 --at temp=125 --at
vdd=1.71` (with `-j 1 --samples 0`), all on the cell with its preset input.

| figure | meaning |
|---|---|
| reset_ps | time up and dn are both high, in lock |
| mismatch_ps | up width less dn width at the PFD's outputs, in lock |
| switch_mismatch_ps | low time of the pump's up switch gate less the high time of its down switch gate, in lock |
| pair_skew_ps | largest crossing skew of up and upb, or dn and dnb |
| ref_lead_ps, div_lead_ps | up width less dn width, ref_in or div 1 ns ahead |
| slip_1ns | share of cycles with one slip pulse, 1 ns either way |
| slip_200ps | share of cycles with any slip pulse, 0.2 ns either way |
| slip_ps | narrowest slip pulse at 1 ns |
| slow_ref_ps | up width less dn width with 200 ps edges on ref_in, in lock |
| preset_up_ps | up width in the cycles after preset falls, ref_in 1 ns ahead |
| pfd_ua | supply current of the PFD in lock, without the pump's drivers |
| blind_up_ns, blind_dn_ns, blind_zone_ns | shortest delay at which a ref_in (or div) edge after a reset is seen, and the larger |

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| reset_ps | 178.7 | 231.7 | 142.1 | 216.7 | 184.6 |
| mismatch_ps | 7.5 | 10.5 | 5.2 | 9.0 | 9.2 |
| switch_mismatch_ps | -7.2 | -4.2 | -5.8 | -15.9 | -7.0 |
| pair_skew_ps | 15.7 | 19.8 | 12.7 | 17.8 | 18.8 |
| ref_lead_ps | 1018.9 | 1021.9 | 1016.9 | 1021.3 | 1018.5 |
| div_lead_ps | -996.6 | -995.6 | -996.9 | -997.9 | -995.0 |
| slip_1ns | 1 | 1 | 1 | 1 | 1 |
| slip_200ps | 0 | 0 | 0 | 0 | 0 |
| slip_ps | 597 | 457 | 709 | 437 | 630 |
| slow_ref_ps | -28.3 | -28.0 | -20.9 | -32.9 | -21.4 |
| preset_up_ps | 1191 | 1246 | 1157 | 1231 | 1193 |
| pfd_ua | 85.2 | 83.8 | 88.3 | 77.4 | 90.5 |
| blind_up_ns | 0.427 | 0.533 | 0.341 | 0.533 | 0.427 |
| blind_dn_ns | 0.427 | 0.533 | 0.341 | 0.533 | 0.427 |
| blind_zone_ns | 0.427 | 0.533 | 0.341 | 0.533 | 0.427 |
| CPU time (s) | 122 | 131 | 162 | 124 | 122 |

pfd_ua no longer holds the charging of the switch gates, which the pump's drivers now do from their
own supply. At the slow and cold crossing the switch gates' widths differ by 15.9 ps, more than at the
corners, while the pump's static phase error there stays at 3.8 ps (doc/cp.md). The blind zone is
resolved to about 20 ps, so 0.533 ns means a zone between 0.512 and 0.533 ns.
