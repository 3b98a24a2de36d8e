.subckt vco_buf vdd vss inp inn iref inj

* REFERENCE MIRROR
xdiode iref iref vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ the bias cell's consumer unit, holds iref near 0.65 V
xcopy_follower follower_bias iref vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xdiode, 25 uA
xcopy_sink sink_bias iref vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xdiode, 25 uA
xcopy_tail tail_bias iref vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ four units, 100 uA

* REPLICAS
* The follower replica stands on a resistor rather than a sink replica, so the followers' sources sit near 0.4 V
* and keep their sinks saturated. The replica runs at half the followers' current density, which costs them
* 60 to 90 mV of source voltage.
xfollower_replica follower_bias follower_bias replica_source vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of xfollower_p
xreplica_load replica_source vss vss sky130_fd_pr__res_high_po_0p35 l=20 $ 20.9 k at tt (17.9 to 24.3 k over the corners), 0.48 V at tt
xsink_replica sink_bias sink_bias vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of xsink_p
xtail_replica tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=4 ad=0.725 as=1.087 pd=6.16 ps=9.24 $ four fingers of the ILFD tail, which has 48; with one finger the ILFD current had a 10 % sigma under mismatch
xsink_decap sink_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against coupling from the sink drains
xtail_decap tail_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, takes what the feed resistors leave of the injection

* INPUT COUPLING
* Both tank sides are AC coupled, so the buffer works at any tank common mode.
xinput_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF, 90 % of the tank swing reaches the follower gate
xinput_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ as xinput_p
xgate_p gate_p follower_bias vss sky130_fd_pr__res_high_po_0p35 l=12 $ 12.9 k, a 2.5 ns time constant with xinput_p, so the gate settles when the VCO starts
xgate_n gate_n follower_bias vss sky130_fd_pr__res_high_po_0p35 l=12 $ as xgate_p

* FOLLOWERS
xfollower_p vdd gate_p source_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=28 nf=28 ad=4.06 as=4.35 pd=36.12 ps=38.7 $ 46 uA/um at the sinks' 1.3 mA, fT 44 GHz (sizing/gmid_nfet_01v8.csv)
xfollower_n vdd gate_n source_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=28 nf=28 ad=4.06 as=4.35 pd=36.12 ps=38.7 $ as xfollower_p
* The sinks pull the followers down, so their current, not the coupling capacitor, sets how much injection
* reaches the tail gate. At 0.65 mA the downswing into xcouple_p slewed at 4.8 GHz.
xsink_p source_p sink_bias vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=112 nf=56 ad=16.24 as=16.82 pd=128.24 ps=132.82 $ 1.3 mA, L 0.3 for gm/gds 60 (sizing/gmid_nfet_01v8.csv), so the copy holds at 0.4 V of drain
xsink_n source_n sink_bias vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=112 nf=56 ad=16.24 as=16.82 pd=128.24 ps=132.82 $ as xsink_p

* INJECTION
xcouple_p source_p inj sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 $ 0.33 pF, 0.28 V of 4.8 GHz on the tail gate at tt
xfeed_p inj tail_bias vss sky130_fd_pr__res_high_po_0p35 l=3.5 $ 4.5 k, 1.8 ns with the coupling and gate capacitance, 46 times the reactance of xcouple_p at 4.8 GHz
xcouple_n source_n dummy sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 $ as xcouple_p
xfeed_n dummy tail_bias vss sky130_fd_pr__res_high_po_0p35 l=3.5 $ as xfeed_p
xdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ 69 fF, the ILFD tail gate and its inj route, so both tank sides carry the same load

* WIRE LOADS
* The inj route, cell edge to the ILFD tail, is placed by pll_core from the floorplan.
cw_dummy dummy vss 5f

.ends
