* Pump current from the charge with div a set offset behind ref_in, and R1 measured in the same run
.param vctrl=0.85 $ where the hold leaves vctrl
.param offset=100p $ div behind ref_in at the pins
.param stage_delay=150p $ the TSPC stage's clock-to-q delay, learnt from the runs before
.param supply={vdd}
.include "benches/decks/pfdcp_pump.spice"
.include "benches/decks/pfdcp_r1.spice"

* CHARGE
* Net charge into vctrl over three reference cycles after a cycle and a half of warm-up, and the
* rising edges at the pins at the start and end of that window
.csparam level={supply/2}
.save i(vprobe) v(vctrl) v(ref_in) v(div) v(r1_probe)

* 200 steps a reference cycle; at 50 the PFD's dynamic flip-flops missed a reset in some runs
.option method=trap reltol=1e-4
.tran 33.33333p 32n 0 33.33333p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
meas tran charge integ i(vprobe) from=12n to=32n
meas tran vctrl_start find v(vctrl) at=0
meas tran r1_volts find v(r1_probe) at=12n
meas tran ref_in_edge_3 when v(ref_in)=$&level rise=3
meas tran ref_in_edge_5 when v(ref_in)=$&level rise=5
meas tran div_edge_3 when v(div)=$&level rise=3
meas tran div_edge_5 when v(div)=$&level rise=5
wrdata pfdcp_current.txt i(vprobe) v(vctrl) v(ref_in) v(div) v(r1_probe)
.endc
