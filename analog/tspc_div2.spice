.subckt tspc_div2 vdd vss clk q qb

* MASTER
* Transparent while clk is low. Its input is the slave output, which makes the cell toggle.
XM1 stack1 state vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wp 1 of sizing/tspc_toggle.csv, the stack charges master within half a 2.4 GHz cycle at ss
XM2 master clk stack1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM1
XM3 master state vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ wn 0.5 of sizing/tspc_toggle.csv, a single device against the stacked pair

* PRECHARGE AND EVALUATE
XM4 precharge clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges in half a cycle, kept small because it loads clk
XM5 precharge master stack2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ critical stack, doubled from the table for 5.0 GHz toggle at ss (divider bench)
XM6 stack2 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM5

* SLAVE
* state floats while clk is low. The lowest clock in service is about 280 MHz, and the cell still
* divides 75 MHz at every corner.
XM7 state precharge vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ rise of state matches its fall through the XM8 and XM9 stack
XM8 state clk stack3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM5
XM9 stack3 precharge vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM5

* OUTPUTS
XM10 q state vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next stage's clk (about 5 fF) and its wire, 0.5/1 row of sizing/inverter_fo4.csv
XM11 q state vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM10
XM12 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM10
XM13 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM10

* WIRE LOADS
cw_q q vss 2f
cw_qb qb vss 2f
.ends
