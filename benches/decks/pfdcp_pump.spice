* Bias, PFD and pump into the loop filter, with div from a TSPC stage and the divider's output buffer.
* div_clock runs at twice the reference rate and the stage starts with q low, so its first rising
* edge is placed one stage delay ahead of the div edge. The later clock is the one delayed, because
* the PFD misses an edge in the first 1.3 ns of the run.
vsupply vdd 0 {supply}

* CLOCKS
vref_in ref_in_source 0 pulse(0 {supply} {2n + max(-offset, 0)} 5e-11 5e-11 3.283333e-09 6.666667e-09)
rref_in ref_in_source ref_in 100
vdiv_clock div_clock_source 0 pulse(0 {supply} {2n + max(offset, 0) - stage_delay} 5e-11 5e-11 1.616667e-09 3.333333e-09)
rdiv_clock div_clock_source div_clock 100
xdiv_stage vdd 0 div_clock div_stage div_stage_b tspc_div2
xdiv_buf vdd 0 div_stage div div_buf
cw_ref_in ref_in 0 20f
cw_div div 0 13f

* PFD AND PUMP
xbias vdd 0 vdd iref_vco iref_vco_buf iref_cml spare3 spare4 spare5 icp_ref bias
xpfd vdd 0 ref_in div 0 up upb dn dnb slip pfd
xslip_load slip 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2 fF, the logic's input
xcp vdd 0 vdd icp_ref up upb dn dnb pump_out cp
vprobe pump_out vctrl 0

* LOOP FILTER
xlpf vdd 0 0 vctrl lpf
xvaractor_load vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, the VCO's load on vctrl as the model bench measures it
cw_vctrl vctrl 0 20f

* HOLD
* A kit transmission gate holds vctrl through the operating point and opens before the first clock
* edge. An .ic on vctrl made Newton fail at ss, and the transient operating point that ngspice then
* falls back to ignores .ic.
vhold hold 0 {vctrl}
vhold_n hold_n 0 pwl(0 {supply} 8.000e-10 {supply} 8.500e-10 0)
vhold_p hold_p 0 pwl(0 0 8.000e-10 0 8.500e-10 {supply})
xhold_n hold hold_n vctrl 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xhold_p hold hold_p vctrl vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* The PFD starts reset and the TSPC stage with q low.
.ic v(xpfd.hold_up)={supply} v(xpfd.hold_dn)={supply} v(xdiv_stage.state)={supply}
