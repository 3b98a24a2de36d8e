* Calibration: three copies of the VCO in one band, tuned through the 9.3 k of R1 from volts0, volts1 and volts2
.param band0=0
.param band1=1
.param band2=0
.param volts0=0.6
.param volts1=0.85
.param volts2=1.1
.param stop=10n

vsupply vdd 0 {vdd}
ren en vdd 1k
* The code bits are sources from vdd, so that the current a high bit draws from its pin (22 uA into
* each band pin of vco_core) is supplied by vsupply, as from a pin tied to vdd.
vband0 vdd band0_source {(1 - band0) * vdd}
rband0 band0_source band0 1k
vband1 vdd band1_source {(1 - band1) * vdd}
rband1 band1_source band1 1k
vband2 vdd band2_source {(1 - band2) * vdd}
rband2 band2_source band2 1k

* Each copy carries its coil, vco_buf with the ILFD's gate load on inj (a 5 x 5 um MIM), and
* cml_buf into 100 fF a side, and is kicked near its swing.
* COPY 0
xbias0 vdd 0 en iref_vco0 iref_buf0 iref_cml0 spare3_0 spare4_0 spare5_0 icp_ref0 bias
xpump_load0 icp_ref0 icp_ref0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
vtune0 tune0 0 {volts0}
rtune0 tune0 vctrl0 9.3k
xvco0 vdd 0 en vctrl0 band0 band1 band2 iref_vco0 tankp0 tankn0 vco_core
xcoil0 tankp0 tankn0 coil_vco
xbuf0 vdd 0 tankp0 tankn0 iref_buf0 inj0 vco_buf
xgate0 inj0 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_inj0 inj0 0 10f
xcml0 vdd 0 tankp0 tankn0 iref_cml0 outp0 outn0 cml_buf
coutp0 outp0 0 100f
coutn0 outn0 0 100f
ikick0 tankp0 tankn0 pulse(0 40m 50p 10p 10p 10p 1)
.nodeset v(tankp0)={0.425 * vdd} v(tankn0)={0.425 * vdd}

* COPY 1
xbias1 vdd 0 en iref_vco1 iref_buf1 iref_cml1 spare3_1 spare4_1 spare5_1 icp_ref1 bias
xpump_load1 icp_ref1 icp_ref1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
vtune1 tune1 0 {volts1}
rtune1 tune1 vctrl1 9.3k
xvco1 vdd 0 en vctrl1 band0 band1 band2 iref_vco1 tankp1 tankn1 vco_core
xcoil1 tankp1 tankn1 coil_vco
xbuf1 vdd 0 tankp1 tankn1 iref_buf1 inj1 vco_buf
xgate1 inj1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_inj1 inj1 0 10f
xcml1 vdd 0 tankp1 tankn1 iref_cml1 outp1 outn1 cml_buf
coutp1 outp1 0 100f
coutn1 outn1 0 100f
ikick1 tankp1 tankn1 pulse(0 40m 50p 10p 10p 10p 1)
.nodeset v(tankp1)={0.425 * vdd} v(tankn1)={0.425 * vdd}

* COPY 2
xbias2 vdd 0 en iref_vco2 iref_buf2 iref_cml2 spare3_2 spare4_2 spare5_2 icp_ref2 bias
xpump_load2 icp_ref2 icp_ref2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
vtune2 tune2 0 {volts2}
rtune2 tune2 vctrl2 9.3k
xvco2 vdd 0 en vctrl2 band0 band1 band2 iref_vco2 tankp2 tankn2 vco_core
xcoil2 tankp2 tankn2 coil_vco
xbuf2 vdd 0 tankp2 tankn2 iref_buf2 inj2 vco_buf
xgate2 inj2 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_inj2 inj2 0 10f
xcml2 vdd 0 tankp2 tankn2 iref_cml2 outp2 outn2 cml_buf
coutp2 outp2 0 100f
coutn2 outn2 0 100f
ikick2 tankp2 tankn2 pulse(0 40m 50p 10p 10p 10p 1)
.nodeset v(tankp2)={0.425 * vdd} v(tankn2)={0.425 * vdd}

* 50 steps a VCO cycle
.option method=trap
.tran 1n {stop} 0 {1 / (50 * 4.8g)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let tank0 = v(tankp0) - v(tankn0)
let tank1 = v(tankp1) - v(tankn1)
let tank2 = v(tankp2) - v(tankn2)
wrdata calibration_fit.txt tank0 tank1 tank2
.endc
