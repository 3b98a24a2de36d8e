The first run of the logic through the OpenROAD flow missed setup at the slow corner
(ss_100C_1v60 with the 5 % derate) on the edge counters alone. Every other path of the block met
both corners. The worst paths run from one count bit to another inside count_rise and count_fall,
which are clocked by div8 at 300 MHz (3.33 ns).

Each counter was a 12-bit saturating up-counter that restarts at the window's first edge, so one
cycle held the clock-to-Q of the count flop, the carry into the upper bits, the test against
all ones, the restart mux and the flop's setup time. At the slow corner the falling-edge counter
uses dfrtn_1, the one size of the library's negative-edge flop with a reset alone, with 0.85 ns from clock to Q
and 0.37 ns of setup. The carry and the mux took about 2.4 ns after the flow's resizing. The
path was 0.44 ns too long after global routing and 0.19 ns too long in the routed block
(setup_slack_ns = -0.194), and resizing stopped there. A faster synthesis target did not
change the netlist.

Each count is now kept as two 6-bit halves, and two flops of each counter are set one count
ahead. The carry flop is set when the low half is about to reach all ones, and the high half
increments on it alone. The full flop is set when the whole count is about to reach all ones, and
the count stops on it. Both are cleared at the window's first edge and at reset, with the count.
Their compares read the count flops directly, beside the increment rather than after it, so one
cycle now holds a 6-bit increment and the restart mux, about half of the former depth.

The count is the same on every edge as before, so the window arithmetic and the bench's odd-count
case do not change. The old and new counters were run side by side in Icarus over 1.1 million
div8 cycles, with windows of random length, windows long enough to saturate and random resets,
and no output differed.

With the change, the logic bench reports no failures and no unknown outputs. The flow bench
meets both corners with setup_slack_ns = 0.220, hold_slack_ns = 0.092 and no routing, DRC or
antenna violation (doc/flow.md). The worst setup path at the slow corner now runs from the
rising-edge counter's full flop through the enable and the low half's increment into
count_rise[5], and the falling-edge counter has 0.39 ns left.
