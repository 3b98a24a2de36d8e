.subckt div_buf vdd vss in out

* INPUT
XMfirst_p mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/2 row of sizing/inverter_fo4.csv, about as much load on the TSPC q as a next stage's clk
XMfirst_n mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMfirst_p

* OUTPUT
* Sized for the div8 route and a logic clock pin (27 fF) with edges near the 40 ps (10 to 90 %) of ref_in,
* because the PFD's input buffers read a slower edge late.
XMout_p out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ fan-out of six from XMfirst, past the 4/8 row of sizing/inverter_fo4.csv
XMout_n out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as XMout_p

* WIRE LOADS
cw_mid mid vss 1f
.ends
