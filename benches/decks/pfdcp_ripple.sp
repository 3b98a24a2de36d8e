* vctrl ripple at the lock point, with div at the offset of zero net charge
.param vctrl=0.85
.param offset=4.66p $ the static phase error found at vctrl
.param stage_delay=213p $ the TSPC stage's clock-to-q delay, learnt from the charge runs
.param supply={vdd}
.include "benches/decks/pfdcp_pump.spice"

* Eight warm-up and eight measured reference cycles at 200 steps a cycle. vctrl carries the filter
* and a kit capacitor in place of the VCO core, because the core held off made the kit varactor's
* model overflow at the operating point.
.save v(vctrl)
.option method=trap reltol=1e-4
.tran 33.33333p 105.3333n 0 33.33333p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata pfdcp_ripple.txt v(vctrl)
.endc
