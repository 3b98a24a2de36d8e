# TSPC divider chain

The chain after the ILFD buffer is four copies of one true-single-phase-clock divide-by-two cell
(`analog/tspc_div2.spice`), connected in `analog/top/divider.spice`. Each stage is clocked by the
previous stage's q, so the chain takes 2.4 GHz down to 1.2 GHz, 600 MHz, 300 MHz and 150 MHz. The
third stage's q is the div8 tap for the logic's edge counter and the fourth stage's q is div, which
goes to the PFD.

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
| divider | div8 | out | clk divided by eight (300 MHz), third stage's q |
| divider | div | out | clk divided by sixteen (150 MHz), fourth stage's q |

## Design notes

- The first sizing came from `sizing/tspc_toggle.csv`, whose 0.5/1 um row toggles to 5.1 GHz at
  ss. We doubled the NMOS of the evaluation and slave stacks, which are on the critical path.
- The slave node floats while clk is low. The lowest clock in service reaches the fourth stage at
  about 280 MHz (VCO at 4.45 GHz). The bench checks that one stage still divides 75 MHz at every
  corner, which covers leakage at ss_125C_1v71.
- There is no reset. The chain starts in any state, and the bench measures it after the first
  32 input cycles.
- q and qb each carry a 2 fF wire estimate inside the cell. The chain bench loads div with 10 fF
  for the PFD input and its route, and div8 with 20 fF for the logic's pin and route.

## Results

The divider bench drives the chain with a 2.4 GHz pulse with 30 ps edges behind 100 ohm (a
stand-in for ilfd_buf) for 160 input cycles, and checks div8 and div period by period after the
first 32 cycles. It then bisects the toggle limit of one stage whose q is loaded by a further
stage, between 2.4 and 16 GHz in seven steps. A frequency passes when q swings within 10 % of both
rails and every q and load-stage period is two and four input periods within 10 %.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| div_ratio | 16 | 16 | 16 |
| toggle_max_ghz | 6.98 | 5.04 | 9.25 |
| chain_ua | 128.9 | 126.5 | 131.8 |
| CPU time (s) | 23 | 22 | 23 |

The chain budget at tt is 0.8 mA. Once outside CI we also ran the bench at the crossings: ss
models at -40 C toggle to 5.59 GHz, and ff models at 125 C and 1.71 V toggle to 7.08 GHz and still
divide 75 MHz.
