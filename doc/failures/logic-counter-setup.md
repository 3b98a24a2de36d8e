The first run of the logic through the OpenROAD flow missed setup at the slow corner
(ss_100C_1v60 with the 5 % derate) on the edge counters alone. Every other path of the block met
both corners. The worst paths run from one count bit to another inside count_rise and count_fall,
which are clocked by div8 at 300 MHz (3.33 ns).

Each counter is a 12-bit saturating up-counter that restarts at the window's first edge, so one
cycle holds the clock-to-Q of the count flop, the carry into the upper bits, the test against
all ones, the restart mux and the flop's setup time. At the slow corner the falling-edge counter
uses dfrtn_1, the one size of the library's negative-edge flop with a reset alone, with 0.85 ns from clock to Q
and 0.37 ns of setup. The carry and the mux take about 2.4 ns after the flow's resizing. The
path was 0.44 ns too long after global routing and is 0.19 ns too long in the routed block
(setup_slack_ns = -0.194), and resizing stops there. A faster synthesis target did not
change the netlist.

The fix belongs in the RTL and is not made yet. Registering the saturation test one count ahead,
and splitting each counter into a low half whose carry into the high half is registered one edge
early, leaves a 6-bit increment and a mux in the cycle, about half of the present logic depth.
The count stays exact, so the window arithmetic and the bench's odd-count case do not change. The
flow rows stay in signoff/pending until then.
