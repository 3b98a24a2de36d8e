* Bias cell enabled, disabled and starting up, with an R1 copy and the loop filter preset
vload vload vss {vdd}
vground vss 0 0

* BIAS ENABLED
* Every sink drives a consumer's diode and icp_ref the pump's mirror unit.
vsupply_on supply_on vss {vdd}
xon supply_on vss supply_on on_iref0 on_iref1 on_iref2 on_iref3 on_iref4 on_iref5 on_icp bias
xon_load0 on_iref0 on_iref0 vload vload sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xon_load1 on_iref1 on_iref1 vload vload sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xon_load2 on_iref2 on_iref2 vload vload sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xon_load3 on_iref3 on_iref3 vload vload sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xon_load4 on_iref4 on_iref4 vload vload sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xon_load5 on_iref5 on_iref5 vload vload sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xon_loadicp on_icp on_icp vload vload sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* BIAS DISABLED
vsupply_off supply_off vss {vdd}
xoff supply_off vss vss off_iref0 off_iref1 off_iref2 off_iref3 off_iref4 off_iref5 off_icp bias
xoff_load0 off_iref0 off_iref0 vload vload sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xoff_load1 off_iref1 off_iref1 vload vload sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xoff_load2 off_iref2 off_iref2 vload vload sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xoff_load3 off_iref3 off_iref3 vload vload sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xoff_load4 off_iref4 off_iref4 vload vload sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xoff_load5 off_iref5 off_iref5 vload vload sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xoff_loadicp off_icp off_icp vload vload sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* BIAS START-UP
* Every node starts at 0 V, the supply ramps in 1 ns and en rises at 10 ns.
vsupply_start supply_start vss pwl(0 0 1n {vdd})
venable enable_source vss pulse(0 {vdd} 10n 30p 30p 1 2)
renable enable_source enable 100
xstart supply_start vss enable start_iref0 start_iref1 start_iref2 start_iref3 start_iref4 start_iref5 start_icp bias
xstart_load0 start_iref0 start_iref0 supply_start supply_start sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xstart_load1 start_iref1 start_iref1 supply_start supply_start sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xstart_load2 start_iref2 start_iref2 supply_start supply_start sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xstart_load3 start_iref3 start_iref3 supply_start supply_start sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xstart_load4 start_iref4 start_iref4 supply_start supply_start sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xstart_load5 start_iref5 start_iref5 supply_start supply_start sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xstart_loadicp start_icp start_icp supply_start supply_start sky130_fd_pr__pfet_01v8 l=0.6 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* R1 COPY
* Eight high-po units in series, as in the lpf cell, carrying a 10 uA test current
itest vss vr1 10u
xr1copy0 vr1 r1_1 vss sky130_fd_pr__res_high_po_2p85 l=8.95
xr1copy1 r1_1 r1_2 vss sky130_fd_pr__res_high_po_2p85 l=8.95
xr1copy2 r1_2 r1_3 vss sky130_fd_pr__res_high_po_2p85 l=8.95
xr1copy3 r1_3 r1_4 vss sky130_fd_pr__res_high_po_2p85 l=8.95
xr1copy4 r1_4 r1_5 vss sky130_fd_pr__res_high_po_2p85 l=8.95
xr1copy5 r1_5 r1_6 vss sky130_fd_pr__res_high_po_2p85 l=8.95
xr1copy6 r1_6 r1_7 vss sky130_fd_pr__res_high_po_2p85 l=8.95
xr1copy7 r1_7 vss vss sky130_fd_pr__res_high_po_2p85 l=8.95

* LOOP FILTER PRESET
* xheld stays in preset for the operating point. xlow and xhigh start at 0 V and at vdd, and
* preset rises at 10 ns. Each plate stands in for the varactor and pump load on vctrl.
vfilter_held filter_held vss {vdd}
xheld filter_held vss filter_held vctrl_held lpf
vfilter filter vss {vdd}
vpreset preset_source vss pulse(0 {vdd} 10n 30p 30p 1 2)
rpreset preset_source preset 100
xlow filter vss preset vctrl_low lpf
xload_low vctrl_low vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xhigh filter vss preset vctrl_high lpf
xload_high vctrl_high vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
.ic v(vctrl_low)=0 v(xlow.zero)=0 v(xlow.r1)=0 v(xlow.r2)=0 v(xlow.r3)=0 v(xlow.r4)=0 v(xlow.r5)=0 v(xlow.r6)=0 v(xlow.r7)=0
.ic v(vctrl_high)={vdd} v(xhigh.zero)={vdd} v(xhigh.r1)={vdd} v(xhigh.r2)={vdd} v(xhigh.r3)={vdd} v(xhigh.r4)={vdd} v(xhigh.r5)={vdd} v(xhigh.r6)={vdd} v(xhigh.r7)={vdd}

.option method=trap
.control
set num_threads=1
save all @m.xon_load0.msky130_fd_pr__pfet_01v8[id] @m.xon_load1.msky130_fd_pr__pfet_01v8[id] @m.xon_load2.msky130_fd_pr__pfet_01v8[id] @m.xon_load3.msky130_fd_pr__pfet_01v8[id] @m.xon_load4.msky130_fd_pr__pfet_01v8[id] @m.xon_load5.msky130_fd_pr__pfet_01v8[id] @m.xon_loadicp.msky130_fd_pr__pfet_01v8[id] @m.xstart_load0.msky130_fd_pr__pfet_01v8[id] @m.xstart_load1.msky130_fd_pr__pfet_01v8[id] @m.xstart_load2.msky130_fd_pr__pfet_01v8[id] @m.xstart_load3.msky130_fd_pr__pfet_01v8[id] @m.xstart_load4.msky130_fd_pr__pfet_01v8[id] @m.xstart_load5.msky130_fd_pr__pfet_01v8[id]
op
print @m.xon_load0.msky130_fd_pr__pfet_01v8[id]
print @m.xon_load1.msky130_fd_pr__pfet_01v8[id]
print @m.xon_load2.msky130_fd_pr__pfet_01v8[id]
print @m.xon_load3.msky130_fd_pr__pfet_01v8[id]
print @m.xon_load4.msky130_fd_pr__pfet_01v8[id]
print @m.xon_load5.msky130_fd_pr__pfet_01v8[id]
print @m.xon_loadicp.msky130_fd_pr__pfet_01v8[id]
print -i(vsupply_on)
print -i(vsupply_off)
print -i(vfilter_held)
print v(vctrl_held)
print v(vr1)
tran 0.1n 1500n 0 1n
set wr_singlescale
set wr_vecnames
wrdata bias.txt @m.xstart_load0.msky130_fd_pr__pfet_01v8[id] @m.xstart_load1.msky130_fd_pr__pfet_01v8[id] @m.xstart_load2.msky130_fd_pr__pfet_01v8[id] @m.xstart_load3.msky130_fd_pr__pfet_01v8[id] @m.xstart_load4.msky130_fd_pr__pfet_01v8[id] @m.xstart_load5.msky130_fd_pr__pfet_01v8[id] v(vctrl_low) v(vctrl_high)
.endc
