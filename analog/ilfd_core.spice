.subckt ilfd_core vdd vss inj trim0 trim1 trim2 trim3 outp outn lsh

* CROSS-COUPLED PAIR
xpair_p outp outn tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=288 nf=144 ad=41.76 as=42.34 pd=329.8 ps=334.3 $ 2.2 uA/um, gm/ID 18 (sizing/gmid_nfet_01v8.csv), start-up margin 2 on the damped tank; its gate capacitance is most of the tail node's
xpair_n outn outp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=288 nf=144 ad=41.76 as=42.34 pd=329.8 ps=334.3 $ as xpair_p

* TAIL
* The tail idles at 1.3 mA, enough for a free-running swing at every trim code at ss, and the 0.23 V injection
* on its gate raises that to about 2.3 mA in lock.
xtail tail inj vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=48 ad=8.7 as=9.062 pd=73.92 ps=77 $ 48 fingers of the replica in vco_buf

* TANK CAPACITANCE
xfixed_p outp outn sky130_fd_pr__cap_mim_m3_1 w=14.9 l=14.9 $ 0.45 pF, puts 2.4 GHz near trim code 6 at tt and inside the bank at ss and ff
xfixed_n outn outp sky130_fd_pr__cap_mim_m3_1 w=14.9 l=14.9 $ as xfixed_p, turned round so both sides see the same plate

* DAMPING
* The resistor holds the tank Q near 7. The locking range goes as 1/Q, and at the coil's own Q of 10 to 12 it
* reached only 4.7 % either side of centre against the 5 % that the trim search needs.
xdamp outp outn vss sky130_fd_pr__res_high_po_1p41 l=3.1 $ 1 k differential, 0.84 k to 1.17 k over the corners

* TRIM BANK
* A high trim bit closes its switch, adds capacitance and lowers the frequency. The open switch nodes are pulled to
* vdd, so the tank swing cannot forward-bias the switch junctions.
xtrimb0_n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xtrimb0_p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xtrim0_p outp trimp0 sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41 $ 62 fF, a 1 % step near 2.4 GHz
xtrim0_n outn trimn0 sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41 $ as xtrim0_p
xswitch0 trimp0 trim0 trimn0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 0.13 um per fF of xtrim0_p, bank Q near 22 at tt and 13 at ss
xpull0_p trimp0 trimb0 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ 51 k, holds the open switch nodes at vdd
xpull0_n trimn0 trimb0 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ as xpull0_p

xtrimb1_n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xtrimb1_p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xtrim1_p outp trimp1 sky130_fd_pr__cap_mim_m3_1 w=7.71 l=7.71 $ twice xtrim0_p
xtrim1_n outn trimn1 sky130_fd_pr__cap_mim_m3_1 w=7.71 l=7.71 $ as xtrim1_p
xswitch1 trimp1 trim1 trimn1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ twice xswitch0
xpull1_p trimp1 trimb1 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ as xpull0_p
xpull1_n trimn1 trimb1 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ as xpull0_p

xtrimb2_n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xtrimb2_p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xtrim2_p outp trimp2 sky130_fd_pr__cap_mim_m3_1 w=10.97 l=10.97 $ four times xtrim0_p
xtrim2_n outn trimn2 sky130_fd_pr__cap_mim_m3_1 w=10.97 l=10.97 $ as xtrim2_p
xswitch2 trimp2 trim2 trimn2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ four times xswitch0
xpull2_p trimp2 trimb2 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ as xpull0_p
xpull2_n trimn2 trimb2 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ as xpull0_p

xtrimb3_n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xtrimb3_p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xtrim3_p outp trimp3 sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58 $ eight times xtrim0_p
xtrim3_n outn trimn3 sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58 $ as xtrim3_p
xswitch3 trimp3 trim3 trimn3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86 $ eight times xswitch0
xpull3_p trimp3 trimb3 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ as xpull0_p
xpull3_n trimn3 trimb3 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ as xpull0_p

* SHUNT PEAKING
* coil_shunt hangs from lsh to vss. With this block in series it cancels the tail node's 0.39 pF at 4.8 GHz, so the
* injected current goes to the pair rather than into the node capacitance.
xblock tail lsh sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, -0.34 nH at 4.8 GHz, small beside the coil

* WIRE LOADS
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_tail tail vss 3f
cw_lsh lsh vss 3f

.ends
