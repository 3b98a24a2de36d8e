# TSPC divider chain

The chain after the ILFD buffer is four copies of one true-single-phase-clock divide-by-two cell
(`analog/tspc_div2.spice`), connected in `analog/top/divider.spice`. Each stage is clocked by the
previous stage's q, so the chain takes 2.4 GHz down to 1.2 GHz, 600 MHz, 300 MHz and 150 MHz. The
third stage's q is buffered out as div8 for the logic's edge counter and the fourth stage's q as div,
which goes to the PFD. Both buffers are copies of one leaf (`analog/div_buf.spice`), two inverters
sized for the div8 route and a logic clock pin.

The cell is the nine-transistor TSPC flip-flop with its slave output fed back to the master input,
followed by an inverter for q and a second inverter for qb. Every copy is sized for the first
stage, which must divide 2.4 GHz at ss_125C_1v71. The later stages run slower with the same
devices, and their current falls with frequency.

## Ports

| cell | port | direction | function |
|---|---|---|---|
| tspc_div2 | vdd, vss | supply | 1.8 V supply and ground |
| tspc_div2 | clk | in | CMOS clock, about 5 fF, toggles the cell on rising edges |
| tspc_div2 | q | out | clk divided by two, drives the next stage's clk and its wire |
| tspc_div2 | qb | out | complement of q, one inverter later, unused in the chain |
| divider | clk | in | 2.4 GHz CMOS clock from ilfd_buf |
| divider | div8 | out | clk divided by eight (300 MHz), third stage's q through div_buf |
| divider | div | out | clk divided by sixteen (150 MHz), fourth stage's q through div_buf |
| div_buf | vdd, vss | supply | 1.8 V supply and ground |
| div_buf | in | in | a TSPC q, about 4 fF |
| div_buf | out | out | in delayed by two inverters, for up to about 30 fF |

## Design notes

- The first sizing came from `sizing/tspc_toggle.csv`, whose 0.5/1 um row toggles to 5.1 GHz at
  ss. We doubled the NMOS of the evaluation and slave stacks, which are on the critical path.
- The slave node floats while clk is low. The lowest clock in service reaches the fourth stage at
  about 280 MHz (VCO at 4.45 GHz). The bench checks that one stage still divides 75 MHz at every
  corner, which covers leakage at ss_125C_1v71.
- There is no reset. The chain starts in any state, and the bench measures it after the first
  32 input cycles.
- q and qb each carry a 2 fF wire estimate inside the cell.
- A stage's q inverter (0.5 and 1 um) gave div a 10 to 90 % rise of 242 ps into the 13 fF route at
  tt, and the PFD read it about 40 ps late against the 40 ps edges of ref_in
  (doc/failures/pfdcp-divider-edge.md). The outputs now leave through div_buf, whose 6 and 12 um
  stage drives the 25 fF div8 route and a logic clock pin with edges of 48 to 75 ps, and div with
  38 to 60 ps.

## Results

The divider bench (`benches/decks/divider_chain.sp`) drives the chain with a 2.4 GHz pulse with 30
ps edges behind 100 ohm (a stand-in for ilfd_buf) for 160 input cycles, and checks div8 and div
period by period after the first 32 cycles. div drives a copy of the PFD's first input inverter and
13 fF, and div8 a kit inverter of about 2 fF (a logic clock pin) and 25 fF, the routes of the
floorplan. div_edge_ps and div8_edge_ps are the slower of the mean 10 to 90 % rise and fall times.
The bench then bisects the toggle limit of one stage whose q is loaded by a further stage
(`benches/decks/divider_stage.sp`, whose clock frequency is its one .param line), between 2.4 and 16
GHz in seven steps. A frequency passes when q swings within 10 % of both rails and every q and
load-stage period is two and four input periods within 10 %.

Figures from the schematic, each from `signoff sim signoff/howvane.toml divider --corner CORNER`, the
last two columns with `--corner ss_125C_1v71 --at temp=-40` and `--corner ff_n40C_1v89 --at temp=125
--at vdd=1.71`.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| div_ratio | 16 | 16 | 16 | 16 | 16 |
| div_edge_ps | 45.7 | 60.0 | 37.6 | 48.2 | 49.9 |
| div8_edge_ps | 57.8 | 74.5 | 48.0 | 62.7 | 62.2 |
| toggle_max_ghz | 6.98 | 5.04 | 9.25 | 5.59 | 7.08 |
| chain_ua | 167.7 | 165.2 | 171.9 | 153.7 | 171.9 |
| CPU time (s) | 31 | 31 | 33 | 30 | 29 |

The chain budget at tt is 0.8 mA. The two buffers and the heavier output loads add about 40 uA at tt. Every stage
still divides 75 MHz at every corner and at both crossings.
