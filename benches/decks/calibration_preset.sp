* Calibration: the voltage that the loop filter's preset divider sets on vctrl

vsupply vdd 0 {vdd}
rpreset preset vdd 1k
xlpf vdd 0 preset vctrl lpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata calibration_preset.txt v(vctrl)
.endc
