* Model bench: up and dn pulses in lock, the PFD and pump into the loop filter with div on ref_in
.param vctrl=0.93
.param stage_delay=150p $ first guess of the TSPC stage's clock-to-q delay
.param stop=18.67n

.param period={1/150meg}

vsupply vdd 0 {vdd}

* EDGES
* div comes from a TSPC stage clocked at twice the rate and the divider's output buffer, as in the
* chain, with its first rising clock edge stage_delay ahead of ref_in's.
vref_in ref_in_source 0 pulse(0 {vdd} 2n 50p 50p {period / 2 - 50p} {period})
rref_in ref_in_source ref_in 100
vdiv_clock div_clock_source 0 pulse(0 {vdd} {2n - stage_delay} 50p 50p {period / 4 - 50p} {period / 2})
rdiv_clock div_clock_source div_clock 100
xdiv_stage vdd 0 div_clock div_stage div_stage_b tspc_div2
xdiv_buf vdd 0 div_stage div div_buf
cw_ref_in ref_in 0 20f
cw_div div 0 13f

* PFD, PUMP AND FILTER
xbias vdd 0 vdd iref_vco iref_vco_buf iref_cml spare3 spare4 spare5 icp_ref bias
xpfd vdd 0 ref_in div 0 up upb dn dnb slip pfd
xslip_load slip 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 2 fF, the logic's input
xcp vdd 0 vdd icp_ref up upb dn dnb pump_out cp
vprobe pump_out vctrl 0
xlpf vdd 0 0 vctrl lpf
xvaractor_load vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, the VCO's load on vctrl
cw_vctrl vctrl 0 20f

* HOLD
* A transmission gate holds vctrl through the operating point and opens before the first edge.
vhold hold 0 {vctrl}
vhold_n hold_n 0 pwl(0 {vdd} 0.8n {vdd} 0.85n 0)
vhold_p hold_p 0 pwl(0 0 0.8n 0 0.85n {vdd})
xhold_n hold hold_n vctrl 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xhold_p hold hold_p vctrl vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ic v(xpfd.hold_up)={vdd} v(xpfd.hold_dn)={vdd} v(xdiv_stage.state)={vdd}

* 200 steps a reference cycle
.save v(up) v(dn)
.option method=trap reltol=1e-4
.tran {period / 200} {stop} 0 {period / 200}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata model_overlap.txt v(up) v(dn)
.endc
