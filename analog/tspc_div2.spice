.subckt tspc_div2 vdd vss clk q qb

* MASTER, TRANSPARENT WHILE CLK IS LOW
XM1 stack1 state vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two stacked PMOS charge master inside half a 2.4 GHz cycle at ss
XM2 master clk stack1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM1
XM3 master state vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single NMOS, half the stacked PMOS width

* PRECHARGE AND EVALUATE
XM4 precharge clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges in half a cycle, kept small as it loads clk
XM5 precharge master stack2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluation stack is the critical path, 4.5 GHz toggle at ss
XM6 stack2 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM5

* SLAVE, HELD WHILE CLK IS LOW
XM7 state precharge vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ rise of state matches the fall through the XM8 and XM9 stack
XM8 state clk stack3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM5
XM9 stack3 precharge vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM5

* OUTPUT INVERTERS
XM10 q state vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next stage's clk (6 fF) with edges under 50 ps at ss
XM11 q state vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM10, half the PMOS width
XM12 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM10
XM13 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM11

* WIRE LOADS
cw_q q vss 2f
cw_qb qb vss 2f
.ends
