* Model bench: noise of the pump and its bias into vctrl held at the lock point, up and dn both on and both off
.param vctrl=0.93
.csparam supply={vdd}

vsupply vdd 0 {vdd}
xbias vdd 0 vdd iref_vco iref_vco_buf iref_cml spare3 spare4 spare5 icp_ref bias
vup up 0 0
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 0
xcp vdd 0 vdd icp_ref up upb dn dnb vctrl cp

* CURRENT METER
* The source holds vctrl, and dout reads the current that it delivers as 1 V/A.
vhold_vctrl hold_vctrl 0 dc {vctrl}
vmeter_vctrl hold_vctrl vctrl 0
hmeter_vctrl dout_vctrl 0 vmeter_vctrl 1
rmeter_vctrl dout_vctrl 0 1 noisy=0

* .noise needs an input source with an AC value; this one drives nothing but its own resistor.
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BOTH ON, THE RESET OVERLAP
alter vup dc=$&supply
alter vupb dc=0
alter vdn dc=$&supply
alter vdnb dc=0
noise v(dout_vctrl) vnoise_input dec 10 1k 300meg
setplot noise1
wrdata model_pump_noise_on.txt onoise_spectrum

* BOTH OFF
alter vup dc=0
alter vupb dc=$&supply
alter vdn dc=0
alter vdnb dc=$&supply
noise v(dout_vctrl) vnoise_input dec 10 1k 300meg
setplot noise3
wrdata model_pump_noise_off.txt onoise_spectrum
.endc
