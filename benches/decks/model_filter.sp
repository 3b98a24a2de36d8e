* Model bench: admittance of the loop filter at vctrl, preset low
.param vctrl=0.93

vsupply vdd 0 {vdd}
vpreset preset 0 0
vdrive vctrl 0 dc {vctrl} ac 1
xlpf vdd 0 preset vctrl lpf

.ac dec 20 10k 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let g = real(-i(vdrive))
let b = imag(-i(vdrive))
wrdata model_filter.txt g b
.endc
