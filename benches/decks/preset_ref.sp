* Loop filter preset: held voltage, supply current with preset high and low, and settling of both filter nodes
vground vss 0 0

* PRESET HELD
vsupply_held supply_held vss {vdd}
xheld supply_held vss supply_held vctrl_held lpf

* PRESET LOW
vsupply_off supply_off vss {vdd}
xoff supply_off vss vss vctrl_off lpf

* SETTLING
* xlow starts at 0 V and xhigh at vdd, and preset rises at 10 ns. Each plate stands in for the
* varactor and pump load on vctrl.
vsupply supply vss {vdd}
vpreset preset_source vss pulse(0 {vdd} 10n 30p 30p 1 2)
rpreset preset_source preset 100
xlow supply vss preset vctrl_low lpf
xload_low vctrl_low vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xhigh supply vss preset vctrl_high lpf
xload_high vctrl_high vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
.ic v(vctrl_low)=0 v(xlow.zero)=0 v(xlow.r1)=0 v(xlow.r2)=0 v(xlow.r3)=0 v(xlow.r4)=0 v(xlow.r5)=0 v(xlow.r6)=0 v(xlow.r7)=0
.ic v(vctrl_high)={vdd} v(xhigh.zero)={vdd} v(xhigh.r1)={vdd} v(xhigh.r2)={vdd} v(xhigh.r3)={vdd} v(xhigh.r4)={vdd} v(xhigh.r5)={vdd} v(xhigh.r6)={vdd} v(xhigh.r7)={vdd}

.option method=trap
.control
set num_threads=1
op
let preset_v = v(vctrl_held)
let preset_ua = -i(vsupply_held) * 1e6
let off_na = -i(vsupply_off) * 1e9
print preset_v preset_ua off_na

* Settling is the last time either node is outside a 10 mV band around its own value at the end of
* the run. Under mismatch each instance has its own preset voltage.
tran 0.2n 1500n 0 1n
let low_v = v(vctrl_low)[length(time) - 1]
let high_v = v(vctrl_high)[length(time) - 1]
let outside_low = time * (abs(v(vctrl_low) - low_v) gt 0.01)
let outside_high = time * (abs(v(vctrl_high) - high_v) gt 0.01)
let settle_ns = (max(vecmax(outside_low), vecmax(outside_high)) - 10n) * 1e9
print low_v high_v

* A reference that never starts leaves each node at its own rail, which would read as settled at once.
* The two instances must meet within 30 mV, six times the sigma of their difference under mismatch.
if abs(low_v - high_v) < 0.03
  print settle_ns
else
  echo "preset: the nodes started from 0 V and from vdd end apart, so the reference did not settle"
end
.endc
