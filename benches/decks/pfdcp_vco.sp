* VCO with its coil, buffers and loads as the pump bench sees it, in one band at one control voltage
.param band0=0 $ band bits, least significant first
.param band1=0
.param band2=1
.param vctrl=0.85

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}
xbias vdd 0 vdd iref_vco iref_vco_buf iref_cml spare3 spare4 spare5 icp_ref bias
xpump_load icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ the pump's reference diode
vvctrl vctrl 0 {vctrl}
.include "benches/decks/pfdcp_oscillator.spice"

* A 10 mV kick either side of the midpoint starts the tank.
.ic v(tankp)={vdd/2 + 0.01} v(tankn)={vdd/2 - 0.01}

* 6 ns at 50 steps a cycle of 4.8 GHz
.save v(tankp) v(tankn)
.option method=trap reltol=1e-4
.tran 4.166667p 6n 0 4.166667p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata pfdcp_vco.txt v(tankp) v(tankn)
.endc
