# Logic flow

The logic (`rtl/`, top module `howvane_logic`) goes through the kit's stock OpenROAD flow on
sky130hd with the design configuration `flow/config.mk` and the constraints
`flow/howvane_logic.sdc`. `flow/run.sh` runs the flow from synthesis to the final GDS and the
flow's own DRC, then times the routed block at the slow and fast corners and prints the figures.
Its work directory is `build/flow/work`, and it is the command of the `flow` bench:

    signoff sim signoff/howvane.toml flow --out build/flow/sim

## Flow settings

- Yosys reads the SystemVerilog with read_slang. ABC maps the edge counters' adders itself,
  because the flow's half-adder map gave a carry ripple that was 2.3 ns too slow for div8.
- The flow repairs both Liberty corners at once (CORNERS = slow fast), with a setup and hold
  margin of 0.1 ns. Synthesis maps to the typical library.
- Timing is not repaired right after the clock tree. POST_CTS_TCL (`flow/post_cts.tcl`) reads the
  SDC again with the tree built, so that every clock is propagated and the forwarded clock carries
  its real latency, and then repairs and legalises.
- The core keeps 4 um from the die edge. With the default margin, a met3 pin at the right edge
  (trim[1]) sat beside the met1 to met4 via stack of the last power strap, and the router left two
  met3 spacing errors that it could not clear.
- The flow's own stage reports (SKIP_REPORT_METRICS) and its IR-drop analysis are left out,
  because the bench times the routed block itself. Neither step writes to the layout.
- The flow runs with two threads.

| corner | Liberty | extraction |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |

## Constraints

| clock | source | period (ns) |
|---|---|---|
| ref_clk | port ref_clk | 6.667 |
| div8 | port div8, both edges used | 3.333 |
| slip | port slip, clocks the catch flop | 6.667 |
| clk_logic | divider flop's Q, ref_clk divided by two | 13.333 |
| clk_logic_port | port clk_logic, forwarded from clk_logic | 13.333 |

The register bus is timed against clk_logic_port, the clock that the host sees at the pin. A host
drives addr, wdata and we from the falling edge and samples rdata on it, so each bus path has half
a cycle (6.67 ns). We give the host 3 ns of it on each side:

| ports | against | max (ns) | min (ns) |
|---|---|---|---|
| addr, wdata, we (input delay) | falling edge of clk_logic_port | 3.0 | 0.0 |
| rdata (output delay) | falling edge of clk_logic_port | 3.0 | -3.0 |
| band, trim, vco_en, cp_en, preset, bias_en, lock, lol, cal_done, cal_fail (output delay) | rising edge of clk_logic_port | 0.0 | 0.0 |

- Every clock has an uncertainty of 0.1 ns for setup and 0.05 ns for hold, and every cell and net
  a derate of 0.95 early and 1.05 late.
- Inputs are driven by sky130_fd_sc_hd__buf_4, and every output carries 10 fF.
- Every crossing between ref_clk, div8, slip and the two logic clocks passes a two-flop
  synchroniser. Each is bounded to one div8 period (3.333 ns, clock latency ignored) with no hold
  check, and so is rst_n, which is asynchronous.
- The count words cross from div8 to clk_logic without a synchroniser. They are read only after both
  done toggles have come back, at least one logic cycle after the last count, so they are bounded
  to 13.333 ns.
- clk_logic is the one output with no output delay, since it is the bus's reference.

## Sign-off of the bench

The bench does not take the flow's own timing, which mixes the two corners in one session. It
reads `6_final.odb` once for each corner in a session of its own (`flow/corner_timing.tcl`),
extracts it with that corner's OpenRCX rules, reads the SDC with the tree built, and prints the
worst setup and hold slack (recovery and removal included). A register without a clock, an
input or output without a delay (clk_logic aside) or an unconstrained endpoint stops the bench, as
does a corner with no path timed.

violations is the sum of three counts, each also printed:

- routing_violations, the detailed router's final report (`5_route_drc.rpt`);
- drc_violations, the items of the flow's KLayout DRC of the final GDS (`make drc`);
- antenna_violations, the nets that check_antennas reports on `6_final.odb`.

A missing report, a count that can't be read, or a flow step that stops fails the bench with no
figure. LVS is not run here, since the flow's `make lvs` fails as installed.

## Results

Figures from the routed block, printed by the flow bench in the clean-clone run of `.ci/run` on
this release (`signoff run signoff/howvane.toml`). The path figures in the notes below come from an
earlier `signoff sim signoff/howvane.toml flow` run of the same counters before the sequencer gained
its pump-wake state, which gave 0.220 and 0.092 ns.

| figure | slow | fast | bench figure |
|---|---|---|---|
| worst setup slack (ns) | 0.343 | 1.222 | setup_slack_ns = 0.343 |
| worst hold slack (ns) | 0.319 | 0.114 | hold_slack_ns = 0.114 |
| routing violations | | | 0 |
| DRC items (KLayout) | | | 0 |
| antenna nets | | | 0 |

- The tightest setup paths are inside the edge counters at 300 MHz, with 0.22 ns left in
  count_rise and 0.39 ns in count_fall at the slow corner. They missed by 0.19 ns before the
  counters were split into halves (doc/failures/logic-counter-setup.md). The slowest logic-clock
  path has 0.27 ns left, the bus 1.87 ns (rdata) and the crossings 0.79 ns.
- The tightest hold is 0.09 ns at the fast corner, on the reset removal of the div8 domain.
- `signoff sim signoff/howvane.toml flow` took 26 minutes on two threads (37 CPU-minutes) and
  printed the figures above. Pin access took 16 of those minutes, because it runs three times:
  before global routing, before detailed routing, and again after the one antenna diode that the
  router's own check adds. The detailed router took 14 more.
