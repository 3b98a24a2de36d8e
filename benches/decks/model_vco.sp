* Model bench: the VCO with its bias, buffers and loads, tuned through a resistor from vctrl_source
.param band0=0
.param band1=1
.param band2=0
.param vctrl_source=0.85
.param tune_ohms=9.3k $ R1 feeds vctrl, so the varactor sees the filter's source impedance
.param stop=6n

vsupply vdd 0 {vdd}
vband0 band0 0 {band0 * vdd}
vband1 band1 0 {band1 * vdd}
vband2 band2 0 {band2 * vdd}

* BIAS
xbias vdd 0 vdd iref_vco iref_vco_buf iref_cml spare3 spare4 spare5 icp_ref bias
xpump_load icp_ref icp_ref vdd vdd sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ the pump's reference unit

* TUNING
vtune tune 0 {vctrl_source}
rtune tune vctrl {tune_ohms}

* OSCILLATOR
xvco vdd 0 vdd vctrl band0 band1 band2 iref_vco tankp tankn vco_core
xcoil tankp tankn coil_vco
xvco_buf vdd 0 tankp tankn iref_vco_buf inj vco_buf
xinjection_load 0 inj 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=48 ad=8.7 as=9.062 pd=73.92 ps=77 $ the ILFD's tail device
cw_inj inj 0 10f
xcml vdd 0 tankp tankn iref_cml outp outn cml_buf
xoutput_load_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF, the serializer's clock load
xoutput_load_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
.ic v(tankp)={vdd / 2 + 0.01} v(tankn)={vdd / 2 - 0.01}

* 50 steps a VCO cycle
.save v(tankp) v(tankn) v(inj)
.option method=trap reltol=1e-4
.tran {1 / (50 * 4.8g)} {stop} 0 {1 / (50 * 4.8g)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata model_vco.txt v(tankp) v(tankn) v(inj)
.endc
