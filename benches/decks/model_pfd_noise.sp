* Model bench: noise on up and dn at the PFD's operating point, with the pump and its bias
.param vctrl=0.93

.param period={1/150meg}

vsupply vdd 0 {vdd}
vref_in ref_in_source 0 pulse(0 {vdd} 2n 50p 50p {period / 2 - 50p} {period})
rref_in ref_in_source ref_in 100
vdiv div_source 0 pulse(0 {vdd} 2n 50p 50p {period / 2 - 50p} {period})
rdiv div_source div 100
cw_ref_in ref_in 0 20f
cw_div div 0 13f
xpfd vdd 0 ref_in div 0 up upb dn dnb slip pfd
xbias vdd 0 vdd iref_vco iref_vco_buf iref_cml spare3 spare4 spare5 icp_ref bias
xcp vdd 0 vdd icp_ref up upb dn dnb vctrl cp
vvctrl vctrl 0 {vctrl}

* .noise needs an input source with an AC value; this one drives nothing but its own resistor.
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(up) vnoise_input dec 10 1k 100g
setplot noise1
wrdata model_pfd_noise_up.txt onoise_spectrum
noise v(dn) vnoise_input dec 10 1k 100g
setplot noise3
wrdata model_pfd_noise_dn.txt onoise_spectrum
.endc
