* Model bench: noise on vctrl from the loop filter with vctrl's load, the pump open
.param vctrl=0.93
.param load=1.1p

vsupply vdd 0 {vdd}
vpreset preset 0 0
xlpf vdd 0 preset vctrl lpf
cload vctrl 0 {load}

* vctrl is set through 1 T, which adds no noise
vset set 0 {vctrl}
rset set vctrl 1e12 noisy=0

* .noise needs an input source with an AC value; this one drives nothing but its own resistor.
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vctrl) vnoise_input dec 10 1k 100g
setplot noise1
wrdata model_filter_noise.txt onoise_spectrum
.endc
