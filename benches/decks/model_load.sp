* Model bench: admittance of vctrl's load, the VCO with its loads and the pump with up and dn idle
.param band0=0
.param band1=1
.param band2=0
.param vctrl=0.93
.param pump_link=1e-3
.param pump_hold=1e12

vsupply vdd 0 {vdd}
vband0 band0 0 {band0 * vdd}
vband1 band1 0 {band1 * vdd}
vband2 band2 0 {band2 * vdd}
xbias vdd 0 vdd iref_vco iref_vco_buf iref_cml spare3 spare4 spare5 icp_ref bias

* OSCILLATOR
xvco vdd 0 vdd vctrl band0 band1 band2 iref_vco tankp tankn vco_core
xcoil tankp tankn coil_vco
xvco_buf vdd 0 tankp tankn iref_vco_buf inj vco_buf
xinjection_load 0 inj 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=48 ad=8.7 as=9.062 pd=73.92 ps=77 $ the ILFD's tail device
cw_inj inj 0 10f
xcml vdd 0 tankp tankn iref_cml outp outn cml_buf
xoutput_load_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xoutput_load_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* PUMP
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
* The sweep of the VCO's share alone opens the link and holds the pump's output at vctrl from a
* source of its own, since an output left floating runs the pump's models out of range.
xcp vdd 0 vdd icp_ref up upb dn dnb pump_out cp
rpump_link pump_out vctrl {pump_link}
rpump_hold pump_out pump_held {pump_hold}
vpump_held pump_held 0 dc {vctrl}

vdrive vctrl 0 dc {vctrl} ac 1
.ac dec 20 10k 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let g = real(-i(vdrive))
let b = imag(-i(vdrive))
wrdata model_load.txt g b
.endc
