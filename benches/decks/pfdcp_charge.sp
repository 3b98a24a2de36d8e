* Pump charge per reference cycle, with div a set offset behind ref_in at the pins
.param vctrl=0.85 $ where the hold leaves vctrl
.param offset=20p $ div behind ref_in at the pins
.param stage_delay=150p $ the TSPC stage's clock-to-q delay, learnt from the runs before
.param supply={vdd}
.include "benches/decks/pfdcp_pump.spice"

* CHARGE
* Net charge into vctrl over two reference cycles after a cycle and a half of warm-up, and the
* rising edges at the pins at the start and end of that window. On the same waveforms a third
* cycle moved the static phase error by less than 0.1 ps, so the run stops after two.
.csparam level={supply/2}
.save i(vprobe) v(vctrl) v(ref_in) v(div)

* 200 steps a reference cycle; at 50 the PFD's dynamic flip-flops missed a reset in some runs
.option method=trap reltol=1e-4
.tran 33.33333p 25.33333n 0 33.33333p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
meas tran charge integ i(vprobe) from=12n to=25.33333n
meas tran vctrl_start find v(vctrl) at=0
meas tran ref_in_edge_3 when v(ref_in)=$&level rise=3
meas tran ref_in_edge_4 when v(ref_in)=$&level rise=4
meas tran div_edge_3 when v(div)=$&level rise=3
meas tran div_edge_4 when v(div)=$&level rise=4
wrdata pfdcp_charge.txt i(vprobe) v(vctrl) v(ref_in) v(div)
.endc
