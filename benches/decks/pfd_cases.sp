* PFD in seven copies, each with its own supply and 150 MHz clocks, loaded by the pump's drivers
* and switches
.include "benches/decks/pfd_load.spice"

* The pump switches' channels are held at the lock point, and the pump drivers have a supply of
* their own, so the supply current of each copy is the PFD's alone.
vsteer_up steer_up 0 {vdd - 0.4}
vsteer_down steer_down 0 0.35
vcontrol control 0 0.85
vload vdd_load 0 {vdd}

* COPIES
* ref_in crosses its 50 % point at 1 ns and div later by the copy's lead, each with 50 ps edges
* behind 100 ohm. Both pins see the same source, so the PFD's own mismatch is measured apart from
* the input buffers' dependence on edge rate, which slow_ref shows. A symmetric DC solution leaves
* each hold node at mid-rail, and the edge that resolves it can be lost, so every copy starts reset.

* LOCK: ref_in and div together
vsupply_lock vdd_lock 0 {vdd}
vref_lock ref_lock_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rref_lock ref_lock_source ref_lock 100
vdiv_lock div_lock_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rdiv_lock div_lock_source div_lock 100
xpfd_lock vdd_lock 0 ref_lock div_lock 0 up_lock upb_lock dn_lock dnb_lock slip_lock pfd
xload_lock vdd_load 0 up_lock upb_lock dn_lock dnb_lock control control steer_up steer_down pump_drivers
cslip_lock slip_lock 0 5f $ the logic's input
.ic v(xpfd_lock.hold_up)={vdd} v(xpfd_lock.hold_dn)={vdd}

* REF LEAD: ref_in 1 ns ahead
vsupply_ref_lead vdd_ref_lead 0 {vdd}
vref_ref_lead ref_ref_lead_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rref_ref_lead ref_ref_lead_source ref_ref_lead 100
vdiv_ref_lead div_ref_lead_source 0 pulse(0 {vdd} 1.975000e-09 5e-11 5e-11 3.283333e-09 6.666667e-09)
rdiv_ref_lead div_ref_lead_source div_ref_lead 100
xpfd_ref_lead vdd_ref_lead 0 ref_ref_lead div_ref_lead 0 up_ref_lead upb_ref_lead dn_ref_lead dnb_ref_lead slip_ref_lead pfd
xload_ref_lead vdd_load 0 up_ref_lead upb_ref_lead dn_ref_lead dnb_ref_lead control control steer_up steer_down pump_drivers
cslip_ref_lead slip_ref_lead 0 5f $ the logic's input
.ic v(xpfd_ref_lead.hold_up)={vdd} v(xpfd_ref_lead.hold_dn)={vdd}

* DIV LEAD: div 1 ns ahead
vsupply_div_lead vdd_div_lead 0 {vdd}
vref_div_lead ref_div_lead_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rref_div_lead ref_div_lead_source ref_div_lead 100
vdiv_div_lead div_div_lead_source 0 pulse(0 {vdd} -2.500000e-11 5e-11 5e-11 3.283333e-09 6.666667e-09)
rdiv_div_lead div_div_lead_source div_div_lead 100
xpfd_div_lead vdd_div_lead 0 ref_div_lead div_div_lead 0 up_div_lead upb_div_lead dn_div_lead dnb_div_lead slip_div_lead pfd
xload_div_lead vdd_load 0 up_div_lead upb_div_lead dn_div_lead dnb_div_lead control control steer_up steer_down pump_drivers
cslip_div_lead slip_div_lead 0 5f $ the logic's input
.ic v(xpfd_div_lead.hold_up)={vdd} v(xpfd_div_lead.hold_dn)={vdd}

* REF NEAR: ref_in 0.2 ns ahead
vsupply_ref_near vdd_ref_near 0 {vdd}
vref_ref_near ref_ref_near_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rref_ref_near ref_ref_near_source ref_ref_near 100
vdiv_ref_near div_ref_near_source 0 pulse(0 {vdd} 1.175000e-09 5e-11 5e-11 3.283333e-09 6.666667e-09)
rdiv_ref_near div_ref_near_source div_ref_near 100
xpfd_ref_near vdd_ref_near 0 ref_ref_near div_ref_near 0 up_ref_near upb_ref_near dn_ref_near dnb_ref_near slip_ref_near pfd
xload_ref_near vdd_load 0 up_ref_near upb_ref_near dn_ref_near dnb_ref_near control control steer_up steer_down pump_drivers
cslip_ref_near slip_ref_near 0 5f $ the logic's input
.ic v(xpfd_ref_near.hold_up)={vdd} v(xpfd_ref_near.hold_dn)={vdd}

* DIV NEAR: div 0.2 ns ahead
vsupply_div_near vdd_div_near 0 {vdd}
vref_div_near ref_div_near_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rref_div_near ref_div_near_source ref_div_near 100
vdiv_div_near div_div_near_source 0 pulse(0 {vdd} 7.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rdiv_div_near div_div_near_source div_div_near 100
xpfd_div_near vdd_div_near 0 ref_div_near div_div_near 0 up_div_near upb_div_near dn_div_near dnb_div_near slip_div_near pfd
xload_div_near vdd_load 0 up_div_near upb_div_near dn_div_near dnb_div_near control control steer_up steer_down pump_drivers
cslip_div_near slip_div_near 0 5f $ the logic's input
.ic v(xpfd_div_near.hold_up)={vdd} v(xpfd_div_near.hold_dn)={vdd}

* SLOW REF: together, ref_in with 200 ps edges
vsupply_slow_ref vdd_slow_ref 0 {vdd}
vref_slow_ref ref_slow_ref_source 0 pulse(0 {vdd} 9.000000e-10 2e-10 2e-10 3.133333e-09 6.666667e-09)
rref_slow_ref ref_slow_ref_source ref_slow_ref 100
vdiv_slow_ref div_slow_ref_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rdiv_slow_ref div_slow_ref_source div_slow_ref 100
xpfd_slow_ref vdd_slow_ref 0 ref_slow_ref div_slow_ref 0 up_slow_ref upb_slow_ref dn_slow_ref dnb_slow_ref slip_slow_ref pfd
xload_slow_ref vdd_load 0 up_slow_ref upb_slow_ref dn_slow_ref dnb_slow_ref control control steer_up steer_down pump_drivers
cslip_slow_ref slip_slow_ref 0 5f $ the logic's input
.ic v(xpfd_slow_ref.hold_up)={vdd} v(xpfd_slow_ref.hold_dn)={vdd}

* PRESET: ref_in 1 ns ahead, with preset high over the first two cycles and falling at 17.5 ns
vsupply_preset vdd_preset 0 {vdd}
vref_preset ref_preset_source 0 pulse(0 {vdd} 9.750000e-10 5e-11 5e-11 3.283333e-09 6.666667e-09)
rref_preset ref_preset_source ref_preset 100
vdiv_preset div_preset_source 0 pulse(0 {vdd} 1.975000e-09 5e-11 5e-11 3.283333e-09 6.666667e-09)
rdiv_preset div_preset_source div_preset 100
vpreset_preset preset_preset_source 0 pwl(0 {vdd} 1.750000e-08 {vdd} 1.755000e-08 0)
rpreset_preset preset_preset_source preset_preset 1k $ as from the logic
xpfd_preset vdd_preset 0 ref_preset div_preset preset_preset up_preset upb_preset dn_preset dnb_preset slip_preset pfd
xload_preset vdd_load 0 up_preset upb_preset dn_preset dnb_preset control control steer_up steer_down pump_drivers
cslip_preset slip_preset 0 5f $ the logic's input
.ic v(xpfd_preset.hold_up)={vdd} v(xpfd_preset.hold_dn)={vdd}

* Supply current of each copy over the last three and a half cycles
.measure tran supply_lock avg i(vsupply_lock) from=1.100000e-08 to=3.433333e-08
.measure tran supply_ref_lead avg i(vsupply_ref_lead) from=1.100000e-08 to=3.433333e-08
.measure tran supply_div_lead avg i(vsupply_div_lead) from=1.100000e-08 to=3.433333e-08
.measure tran supply_ref_near avg i(vsupply_ref_near) from=1.100000e-08 to=3.433333e-08
.measure tran supply_div_near avg i(vsupply_div_near) from=1.100000e-08 to=3.433333e-08
.measure tran supply_slow_ref avg i(vsupply_slow_ref) from=1.100000e-08 to=3.433333e-08

* Five cycles; pulse widths need finer steps than 1/50 of a cycle
.option method=trap
.control
set num_threads=1
tran 5.000e-12 3.433333e-08 0 2.000e-11
set wr_singlescale
set wr_vecnames
wrdata pfd_cases.txt v(ref_lock) v(div_lock) v(up_lock) v(upb_lock) v(dn_lock) v(dnb_lock) v(slip_lock) v(xload_lock.upb_gate) v(xload_lock.up_gate) v(xload_lock.dn_gate) v(xload_lock.dnb_gate) v(ref_ref_lead) v(div_ref_lead) v(up_ref_lead) v(upb_ref_lead) v(dn_ref_lead) v(dnb_ref_lead) v(slip_ref_lead) v(xload_ref_lead.upb_gate) v(xload_ref_lead.up_gate) v(xload_ref_lead.dn_gate) v(xload_ref_lead.dnb_gate) v(ref_div_lead) v(div_div_lead) v(up_div_lead) v(upb_div_lead) v(dn_div_lead) v(dnb_div_lead) v(slip_div_lead) v(xload_div_lead.upb_gate) v(xload_div_lead.up_gate) v(xload_div_lead.dn_gate) v(xload_div_lead.dnb_gate) v(ref_ref_near) v(div_ref_near) v(up_ref_near) v(upb_ref_near) v(dn_ref_near) v(dnb_ref_near) v(slip_ref_near) v(xload_ref_near.upb_gate) v(xload_ref_near.up_gate) v(xload_ref_near.dn_gate) v(xload_ref_near.dnb_gate) v(ref_div_near) v(div_div_near) v(up_div_near) v(upb_div_near) v(dn_div_near) v(dnb_div_near) v(slip_div_near) v(xload_div_near.upb_gate) v(xload_div_near.up_gate) v(xload_div_near.dn_gate) v(xload_div_near.dnb_gate) v(ref_slow_ref) v(div_slow_ref) v(up_slow_ref) v(upb_slow_ref) v(dn_slow_ref) v(dnb_slow_ref) v(slip_slow_ref) v(xload_slow_ref.upb_gate) v(xload_slow_ref.up_gate) v(xload_slow_ref.dn_gate) v(xload_slow_ref.dnb_gate) v(preset_preset) v(ref_preset) v(up_preset) v(dn_preset) v(slip_preset)
.endc
