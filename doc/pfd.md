# Phase-frequency detector

The PFD (`analog/pfd.spice`) is a tri-state detector built from two dynamic resettable
flip-flops. ref_in sets the up flip-flop and div sets the down flip-flop on their rising edges.
When both are set, a NAND of their set nodes drives the reset, and both clear. The reset loop
itself holds up and dn high together for 146 to 246 ps, which removes the dead zone without a
delay line.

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
| up | out | high while ref_in leads, to the gate of the pump's up dump switch (PMOS) |
| upb | out | complement of up, to the gate of the pump's up switch (PMOS), which sources current into vctrl while upb is low |
| dn | out | high while div leads, to the gate of the pump's down switch (NMOS) |
| dnb | out | complement of dn, to the gate of the pump's down dump switch (NMOS) |
| slip | out | high while up or dn lasts longer than the slip delay, and held high when a clock stops |

## Design notes

- The output drivers are sized for the pump's switch gates, 32 fF on up and upb (PMOS, 40 um)
  and 17 fF on dn and dnb (NMOS, 16 um). Each driver's P/N ratio keeps its pulse width equal to
  that of the set node. The up side is slower than the down side by 13 to 22 ps on both edges, so
  the overlap of up and dn is that much shorter than each pulse. The widths, which set the pump's
  charge, match within 8 ps.
- The buffer delay grows with the input edge time. With 200 ps edges on ref_in and 50 ps on div,
  the PFD sees ref_in late by 23 to 34 ps (slow_ref_ps), and the loop would settle with that
  static phase error. ref_in must therefore arrive with edges as fast as div's, about 50 ps.
- slip fires for pulses longer than 0.58 ns at tt, 0.43 ns at ff_n40C_1v89 and 0.77 ns at
  ss_125C_1v71. A 0.2 ns phase error keeps the longer pulse at 0.36 to 0.46 ns, below every one
  of these. Close to the threshold the slip pulse can be a runt, so the logic must take slip
  through a synchroniser.
- The DC solution at ff_n40C_1v89 leaves both hold nodes at mid-rail. They resolve into the reset
  state within 1.3 ns, and a clock edge that arrives earlier can be lost. The pfd bench starts
  every copy reset by initial condition. Other benches must do the same or start their clocks
  after 2 ns.

## Results

The pfd bench runs six PFD copies in one transient. Each has its own supply, 150 MHz clocks with
50 ps edges behind 100 ohm on both pins, copies of the pump's four switch devices as load, and
5 fF for the logic's slip pin. The pins are aligned (lock), or ref_in leads by 1 ns and 0.2 ns, or
div leads by the same. The sixth copy is aligned but has 200 ps edges on ref_in. Three reference
cycles are measured after two to settle.

| figure | meaning | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| reset_ps | time up and dn are both high, in lock | 185.9 | 245.5 | 145.9 |
| mismatch_ps | up width less dn width, in lock | 1.7 | 3.2 | 0.3 |
| switch_mismatch_ps | upb low time less dn width, in lock | 2.8 | -0.2 | 7.2 |
| pair_skew_ps | largest crossing skew of up and upb, or dn and dnb | 5.6 | 4.0 | 6.1 |
| ref_lead_ps | up width less dn width, ref_in 1 ns ahead | 1010.0 | 1010.2 | 1010.0 |
| div_lead_ps | up width less dn width, div 1 ns ahead | -999.4 | -1000.4 | -999.9 |
| slip_1ns | share of cycles with one slip pulse, 1 ns either way | 1 | 1 | 1 |
| slip_200ps | share of cycles with any slip pulse, 0.2 ns either way | 0 | 0 | 0 |
| slip_ps | narrowest slip pulse at 1 ns | 609 | 476 | 718 |
| slow_ref_ps | up width less dn width with slow ref_in edges, in lock | -31.8 | -34.0 | -23.4 |
| pfd_ua | supply current in lock | 101.8 | 98.9 | 106.2 |
| CPU time (s) | | 30 | 32 | 34 |

Once outside CI we also ran the bench at the crossings. With ss models at -40 C, reset_ps is 226
and pair_skew_ps 12.2. With ff models at 125 C and 1.71 V, reset_ps is 187. Both still slip at
1 ns and not at 0.2 ns. In separate runs the PFD gave up for div at 120 and 140 MHz and dn for div
at 160 and 190 MHz, and held dn and slip high for 300 ns after ref_in stopped, at ss_125C_1v71
and ff_n40C_1v89.
