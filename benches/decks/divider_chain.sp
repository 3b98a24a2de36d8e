* Divider chain at 2.4 GHz into the PFD's div input and the logic's div8 pin
vchain vdd vss {vdd}
vground vss 0 0
vclock source vss pulse(0 {vdd} 0 30p 30p 178.333p 416.667p)
rsource source clk 100 $ ilfd_buf output resistance
xdivider vdd vss clk div div8 divider

* LOADS
* A copy of the PFD's first div inverter, and a kit inverter for the logic's clock pin (about 2 fF)
xpfd_input_p pfd_mid div vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfd_input_n pfd_mid div vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlogic_input_p logic_mid div8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlogic_input_n logic_mid div8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_div div vss 13f
cw_div8 div8 vss 25f

* Supply current after the first 32 input cycles
.measure tran chain_amps avg i(vchain) from=13.33n to=66.67n

.option method=trap
.control
set num_threads=1
tran 8.333p 66.67n 0 8.333p
set wr_singlescale
set wr_vecnames
wrdata divider_chain.txt v(clk) v(div8) v(div)
.endc
