* Model bench: the VCO tank's slow differential noise current, without the coil, the tank held at eight points of its cycle
.param band0=0
.param band1=1
.param band2=0
.param vctrl=0.93
.param hold_p0=0.9
.param hold_p1=0.9
.param hold_p2=0.9
.param hold_p3=0.9
.param hold_p4=0.9
.param hold_p5=0.9
.param hold_p6=0.9
.param hold_p7=0.9
.param hold_n0=0.9
.param hold_n1=0.9
.param hold_n2=0.9
.param hold_n3=0.9
.param hold_n4=0.9
.param hold_n5=0.9
.param hold_n6=0.9
.param hold_n7=0.9

.csparam hold_p0={hold_p0}
.csparam hold_p1={hold_p1}
.csparam hold_p2={hold_p2}
.csparam hold_p3={hold_p3}
.csparam hold_p4={hold_p4}
.csparam hold_p5={hold_p5}
.csparam hold_p6={hold_p6}
.csparam hold_p7={hold_p7}
.csparam hold_n0={hold_n0}
.csparam hold_n1={hold_n1}
.csparam hold_n2={hold_n2}
.csparam hold_n3={hold_n3}
.csparam hold_n4={hold_n4}
.csparam hold_n5={hold_n5}
.csparam hold_n6={hold_n6}
.csparam hold_n7={hold_n7}

vsupply vdd 0 {vdd}
vband0 band0 0 {band0 * vdd}
vband1 band1 0 {band1 * vdd}
vband2 band2 0 {band2 * vdd}
xbias vdd 0 vdd iref_vco iref_vco_buf iref_cml spare3 spare4 spare5 icp_ref bias
xpump_load icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ the pump's reference unit
vtune vctrl 0 {vctrl}

* OSCILLATOR
xvco vdd 0 vdd vctrl band0 band1 band2 iref_vco tankp tankn vco_core
xvco_buf vdd 0 tankp tankn iref_vco_buf inj vco_buf
xinjection_load 0 inj 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=48 ad=8.7 as=9.062 pd=73.92 ps=77 $ the ILFD's tail device
cw_inj inj 0 10f
xcml vdd 0 tankp tankn iref_cml outp outn cml_buf
xoutput_load_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xoutput_load_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* TANK HELD
* Each side is held by a source, and dout reads the differential current as 1 V/A.
vhold_p hold_p 0 dc 0.9
vmeter_p hold_p tankp 0
vhold_n hold_n 0 dc 0.9
vmeter_n hold_n tankn 0
hmeter dout 0 poly(2) vmeter_p vmeter_n 0 0.5 -0.5
rmeter dout 0 1 noisy=0

* .noise needs an input source with an AC value; this one drives nothing but its own resistor.
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* EIGHT POINTS OF THE CYCLE
alter vhold_p dc=$&hold_p0
alter vhold_n dc=$&hold_n0
noise v(dout) vnoise_input dec 10 1k 100g
setplot noise1
wrdata model_tank_low_0.txt onoise_spectrum
alter vhold_p dc=$&hold_p1
alter vhold_n dc=$&hold_n1
noise v(dout) vnoise_input dec 10 1k 100g
setplot noise3
wrdata model_tank_low_1.txt onoise_spectrum
alter vhold_p dc=$&hold_p2
alter vhold_n dc=$&hold_n2
noise v(dout) vnoise_input dec 10 1k 100g
setplot noise5
wrdata model_tank_low_2.txt onoise_spectrum
alter vhold_p dc=$&hold_p3
alter vhold_n dc=$&hold_n3
noise v(dout) vnoise_input dec 10 1k 100g
setplot noise7
wrdata model_tank_low_3.txt onoise_spectrum
alter vhold_p dc=$&hold_p4
alter vhold_n dc=$&hold_n4
noise v(dout) vnoise_input dec 10 1k 100g
setplot noise9
wrdata model_tank_low_4.txt onoise_spectrum
alter vhold_p dc=$&hold_p5
alter vhold_n dc=$&hold_n5
noise v(dout) vnoise_input dec 10 1k 100g
setplot noise11
wrdata model_tank_low_5.txt onoise_spectrum
alter vhold_p dc=$&hold_p6
alter vhold_n dc=$&hold_n6
noise v(dout) vnoise_input dec 10 1k 100g
setplot noise13
wrdata model_tank_low_6.txt onoise_spectrum
alter vhold_p dc=$&hold_p7
alter vhold_n dc=$&hold_n7
noise v(dout) vnoise_input dec 10 1k 100g
setplot noise15
wrdata model_tank_low_7.txt onoise_spectrum
.endc
