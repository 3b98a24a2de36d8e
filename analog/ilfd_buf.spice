.subckt ilfd_buf vdd vss inp inn out

* INPUT STAGE
* Each inverter is biased at its own threshold by the feedback resistor, so a small sine crosses it at the
* midpoint and the duty cycle stays near 50 %. The inn side is a copy that balances the tank load.
xinput_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, ten times the inverter's input capacitance
xinput_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as xinput_p
xfeedback_p gate_p first_p vss sky130_fd_pr__res_xhigh_po_0p35 l=3 $ 22 k, a 2.4 ns time constant with xinput_p
xfeedback_n gate_n first_n vss sky130_fd_pr__res_xhigh_po_0p35 l=3 $ as xfeedback_p
xfirst_p_n first_p gate_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ FO4 67 ps at tt, 85 ps at ss (sizing/inverter_fo4.csv), gain above 5 at 2.4 GHz
xfirst_p_p first_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS width, threshold near vdd/2
xfirst_n_n first_n gate_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xfirst_p_n
xfirst_n_p first_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xfirst_p_p

* OUTPUT STAGE
xout_n out first_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the first TSPC clock, about 10 fF, in under 40 ps
xout_p out first_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice xout_n
xdummy_n dummy first_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xout_n, loads first_n as out loads first_p
xdummy_p dummy first_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xout_p

* WIRE LOADS
cw_out out vss 5f

.ends
