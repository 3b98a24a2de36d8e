* PFD blind zone: copies whose up or dn output was set a cycle ago and is reset by the other
* input's edge, which comes a set delay ahead of the next edge on its own input
.param delay_up0=0
.param delay_up1=0.5333n
.param delay_up2=1.0667n
.param delay_up3=1.6n
.param delay_dn0=0
.param delay_dn1=0.5333n
.param delay_dn2=1.0667n
.param delay_dn3=1.6n
.param first=1n $ 50 % point of the first edge of each copy's own input
.param period=6.666667n
.include "benches/decks/pfd_load.spice"

vload vdd_load 0 {vdd}

* A copy sees the edge when its output is high halfway to the following reset. Every copy starts
* reset, as a symmetric DC solution leaves each hold node at mid-rail.

vsupply_blind_up0 vdd_blind_up0 0 {vdd}
vref_blind_up0 ref_blind_up0_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rref_blind_up0 ref_blind_up0_source ref_blind_up0 100
vdiv_blind_up0 div_blind_up0_source 0 pulse(0 {vdd} {first + period - delay_up0 - 25p} 5e-11 5e-11 3.283333e-09 6.666667e-09)
rdiv_blind_up0 div_blind_up0_source div_blind_up0 100
xpfd_blind_up0 vdd_blind_up0 0 ref_blind_up0 div_blind_up0 0 up_blind_up0 upb_blind_up0 dn_blind_up0 dnb_blind_up0 slip_blind_up0 pfd
xload_blind_up0 vdd_load 0 up_blind_up0 upb_blind_up0 dn_blind_up0 dnb_blind_up0 pump_inputs
cslip_blind_up0 slip_blind_up0 0 5f
.ic v(xpfd_blind_up0.hold_up)={vdd} v(xpfd_blind_up0.hold_dn)={vdd}

vsupply_blind_up1 vdd_blind_up1 0 {vdd}
vref_blind_up1 ref_blind_up1_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rref_blind_up1 ref_blind_up1_source ref_blind_up1 100
vdiv_blind_up1 div_blind_up1_source 0 pulse(0 {vdd} {first + period - delay_up1 - 25p} 5e-11 5e-11 3.283333e-09 6.666667e-09)
rdiv_blind_up1 div_blind_up1_source div_blind_up1 100
xpfd_blind_up1 vdd_blind_up1 0 ref_blind_up1 div_blind_up1 0 up_blind_up1 upb_blind_up1 dn_blind_up1 dnb_blind_up1 slip_blind_up1 pfd
xload_blind_up1 vdd_load 0 up_blind_up1 upb_blind_up1 dn_blind_up1 dnb_blind_up1 pump_inputs
cslip_blind_up1 slip_blind_up1 0 5f
.ic v(xpfd_blind_up1.hold_up)={vdd} v(xpfd_blind_up1.hold_dn)={vdd}

vsupply_blind_up2 vdd_blind_up2 0 {vdd}
vref_blind_up2 ref_blind_up2_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rref_blind_up2 ref_blind_up2_source ref_blind_up2 100
vdiv_blind_up2 div_blind_up2_source 0 pulse(0 {vdd} {first + period - delay_up2 - 25p} 5e-11 5e-11 3.283333e-09 6.666667e-09)
rdiv_blind_up2 div_blind_up2_source div_blind_up2 100
xpfd_blind_up2 vdd_blind_up2 0 ref_blind_up2 div_blind_up2 0 up_blind_up2 upb_blind_up2 dn_blind_up2 dnb_blind_up2 slip_blind_up2 pfd
xload_blind_up2 vdd_load 0 up_blind_up2 upb_blind_up2 dn_blind_up2 dnb_blind_up2 pump_inputs
cslip_blind_up2 slip_blind_up2 0 5f
.ic v(xpfd_blind_up2.hold_up)={vdd} v(xpfd_blind_up2.hold_dn)={vdd}

vsupply_blind_up3 vdd_blind_up3 0 {vdd}
vref_blind_up3 ref_blind_up3_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rref_blind_up3 ref_blind_up3_source ref_blind_up3 100
vdiv_blind_up3 div_blind_up3_source 0 pulse(0 {vdd} {first + period - delay_up3 - 25p} 5e-11 5e-11 3.283333e-09 6.666667e-09)
rdiv_blind_up3 div_blind_up3_source div_blind_up3 100
xpfd_blind_up3 vdd_blind_up3 0 ref_blind_up3 div_blind_up3 0 up_blind_up3 upb_blind_up3 dn_blind_up3 dnb_blind_up3 slip_blind_up3 pfd
xload_blind_up3 vdd_load 0 up_blind_up3 upb_blind_up3 dn_blind_up3 dnb_blind_up3 pump_inputs
cslip_blind_up3 slip_blind_up3 0 5f
.ic v(xpfd_blind_up3.hold_up)={vdd} v(xpfd_blind_up3.hold_dn)={vdd}

vsupply_blind_dn0 vdd_blind_dn0 0 {vdd}
vref_blind_dn0 ref_blind_dn0_source 0 pulse(0 {vdd} {first + period - delay_dn0 - 25p} 5e-11 5e-11 3.283333e-09 6.666667e-09)
rref_blind_dn0 ref_blind_dn0_source ref_blind_dn0 100
vdiv_blind_dn0 div_blind_dn0_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rdiv_blind_dn0 div_blind_dn0_source div_blind_dn0 100
xpfd_blind_dn0 vdd_blind_dn0 0 ref_blind_dn0 div_blind_dn0 0 up_blind_dn0 upb_blind_dn0 dn_blind_dn0 dnb_blind_dn0 slip_blind_dn0 pfd
xload_blind_dn0 vdd_load 0 up_blind_dn0 upb_blind_dn0 dn_blind_dn0 dnb_blind_dn0 pump_inputs
cslip_blind_dn0 slip_blind_dn0 0 5f
.ic v(xpfd_blind_dn0.hold_up)={vdd} v(xpfd_blind_dn0.hold_dn)={vdd}

vsupply_blind_dn1 vdd_blind_dn1 0 {vdd}
vref_blind_dn1 ref_blind_dn1_source 0 pulse(0 {vdd} {first + period - delay_dn1 - 25p} 5e-11 5e-11 3.283333e-09 6.666667e-09)
rref_blind_dn1 ref_blind_dn1_source ref_blind_dn1 100
vdiv_blind_dn1 div_blind_dn1_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rdiv_blind_dn1 div_blind_dn1_source div_blind_dn1 100
xpfd_blind_dn1 vdd_blind_dn1 0 ref_blind_dn1 div_blind_dn1 0 up_blind_dn1 upb_blind_dn1 dn_blind_dn1 dnb_blind_dn1 slip_blind_dn1 pfd
xload_blind_dn1 vdd_load 0 up_blind_dn1 upb_blind_dn1 dn_blind_dn1 dnb_blind_dn1 pump_inputs
cslip_blind_dn1 slip_blind_dn1 0 5f
.ic v(xpfd_blind_dn1.hold_up)={vdd} v(xpfd_blind_dn1.hold_dn)={vdd}

vsupply_blind_dn2 vdd_blind_dn2 0 {vdd}
vref_blind_dn2 ref_blind_dn2_source 0 pulse(0 {vdd} {first + period - delay_dn2 - 25p} 5e-11 5e-11 3.283333e-09 6.666667e-09)
rref_blind_dn2 ref_blind_dn2_source ref_blind_dn2 100
vdiv_blind_dn2 div_blind_dn2_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rdiv_blind_dn2 div_blind_dn2_source div_blind_dn2 100
xpfd_blind_dn2 vdd_blind_dn2 0 ref_blind_dn2 div_blind_dn2 0 up_blind_dn2 upb_blind_dn2 dn_blind_dn2 dnb_blind_dn2 slip_blind_dn2 pfd
xload_blind_dn2 vdd_load 0 up_blind_dn2 upb_blind_dn2 dn_blind_dn2 dnb_blind_dn2 pump_inputs
cslip_blind_dn2 slip_blind_dn2 0 5f
.ic v(xpfd_blind_dn2.hold_up)={vdd} v(xpfd_blind_dn2.hold_dn)={vdd}

vsupply_blind_dn3 vdd_blind_dn3 0 {vdd}
vref_blind_dn3 ref_blind_dn3_source 0 pulse(0 {vdd} {first + period - delay_dn3 - 25p} 5e-11 5e-11 3.283333e-09 6.666667e-09)
rref_blind_dn3 ref_blind_dn3_source ref_blind_dn3 100
vdiv_blind_dn3 div_blind_dn3_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rdiv_blind_dn3 div_blind_dn3_source div_blind_dn3 100
xpfd_blind_dn3 vdd_blind_dn3 0 ref_blind_dn3 div_blind_dn3 0 up_blind_dn3 upb_blind_dn3 dn_blind_dn3 dnb_blind_dn3 slip_blind_dn3 pfd
xload_blind_dn3 vdd_load 0 up_blind_dn3 upb_blind_dn3 dn_blind_dn3 dnb_blind_dn3 pump_inputs
cslip_blind_dn3 slip_blind_dn3 0 5f
.ic v(xpfd_blind_dn3.hold_up)={vdd} v(xpfd_blind_dn3.hold_dn)={vdd}

* A cycle and a half
.option method=trap
.control
set num_threads=1
tran 5.000e-12 1.102000e-08 0 2.000e-11
set wr_singlescale
set wr_vecnames
wrdata pfd_blind.txt v(up_blind_up0) v(dn_blind_up0) v(up_blind_up1) v(dn_blind_up1) v(up_blind_up2) v(dn_blind_up2) v(up_blind_up3) v(dn_blind_up3) v(up_blind_dn0) v(dn_blind_dn0) v(up_blind_dn1) v(dn_blind_dn1) v(up_blind_dn2) v(dn_blind_dn2) v(up_blind_dn3) v(dn_blind_dn3)
.endc
