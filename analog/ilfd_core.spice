.subckt ilfd_core vdd vss inj trim0 trim1 trim2 trim3 outp outn lsh

* CROSS-COUPLED PAIR
xpair_p outp outn tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=288 nf=144 ad=41.76 as=42.34 pd=329.8 ps=334.3 $ 2.2 uA/um, gm/ID 18 (sizing/gmid_nfet_01v8.csv), start-up margin 2 on the damped tank; its gate capacitance is most of the tail node's
xpair_n outn outp tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=288 nf=144 ad=41.76 as=42.34 pd=329.8 ps=334.3 $ as xpair_p

* TAIL
* The tail idles at 1.3 mA, enough for a free-running swing at every trim code at ss, and the 0.23 V injection
* on its gate raises that to about 2.3 mA in lock.
xtail tail inj vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=48 ad=8.7 as=9.062 pd=73.92 ps=77 $ 48 fingers of the replica in vco_buf

* TANK CAPACITANCE
xfixed_p outp outn sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8 $ 0.39 pF; with the drawn core's wiring, 2.4 GHz falls near trim code 7 at tt, 2 at ss and 12 at ff
xfixed_n outn outp sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8 $ as xfixed_p, turned round so both sides see the same plate

* DAMPING
* The resistor holds the tank Q near 7. The locking range goes as 1/Q, and at the coil's own Q of 10 to 12 it
* reached only 4.7 % either side of centre against the 5 % that the trim search needs.
xdamp outp outn vss sky130_fd_pr__res_high_po_1p41 l=3.1 $ 1 k differential, 0.84 k to 1.17 k over the corners

* TRIM BANK
* A high trim bit closes its switch, adds capacitance and lowers the frequency. The switch nodes are pulled to vmid
* (vdd/2) while open and to vlow (0.15 V) while closed. At vdd the tank swing carried the open nodes to about 2.2 V,
* over the thin oxide's rating. From 0 V the tank's common mode, about 30 mV on a closed switch's nodes, put more
* than vdd across its gate.
xladder_top vdd vmid vss sky130_fd_pr__res_xhigh_po_0p35 l=42 $ 0.31 M, 2.9 uA down the ladder
xladder_middle vmid vlow vss sky130_fd_pr__res_xhigh_po_0p35 l=35 $ 0.26 M
xladder_bottom vlow vss vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ 51 k, vlow at a twelfth of vdd
xmid_decap vmid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the levels against the nodes' common mode
xlow_decap vlow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xmid_decap

xlevel0_n level0 trim0 vlow vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, it carries no DC
xlevel0_p level0 trim0 vmid vmid sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ well at its source, so vdd/2 of gate drive turns it on at ss and -40 C
xtrim0_p outp trimp0 sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41 $ 62 fF, a 1 % step near 2.4 GHz
xtrim0_n outn trimn0 sky130_fd_pr__cap_mim_m3_1 w=5.41 l=5.41 $ as xtrim0_p
xswitch0 trimp0 trim0 trimn0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 0.13 um per fF of xtrim0_p, bank Q near 22 at tt and 13 at ss
xpull0_p trimp0 level0 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ 51 k at tt (44 k to 59 k over the corners), the bank's only DC path
xpull0_n trimn0 level0 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ as xpull0_p

xlevel1_n level1 trim1 vlow vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xlevel0_n
xlevel1_p level1 trim1 vmid vmid sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xlevel0_p
xtrim1_p outp trimp1 sky130_fd_pr__cap_mim_m3_1 w=7.71 l=7.71 $ twice xtrim0_p
xtrim1_n outn trimn1 sky130_fd_pr__cap_mim_m3_1 w=7.71 l=7.71 $ as xtrim1_p
xswitch1 trimp1 trim1 trimn1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ twice xswitch0
xpull1_p trimp1 level1 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ as xpull0_p
xpull1_n trimn1 level1 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ as xpull0_p

xlevel2_n level2 trim2 vlow vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xlevel0_n
xlevel2_p level2 trim2 vmid vmid sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xlevel0_p
xtrim2_p outp trimp2 sky130_fd_pr__cap_mim_m3_1 w=10.97 l=10.97 $ four times xtrim0_p
xtrim2_n outn trimn2 sky130_fd_pr__cap_mim_m3_1 w=10.97 l=10.97 $ as xtrim2_p
xswitch2 trimp2 trim2 trimn2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ four times xswitch0
xpull2_p trimp2 level2 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ as xpull0_p
xpull2_n trimn2 level2 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ as xpull0_p

xlevel3_n level3 trim3 vlow vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xlevel0_n
xlevel3_p level3 trim3 vmid vmid sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xlevel0_p
xtrim3_p outp trimp3 sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58 $ eight times xtrim0_p
xtrim3_n outn trimn3 sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58 $ as xtrim3_p
xswitch3 trimp3 trim3 trimn3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=64 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86 $ eight times xswitch0
xpull3_p trimp3 level3 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ as xpull0_p
xpull3_n trimn3 level3 vss sky130_fd_pr__res_xhigh_po_0p35 l=7 $ as xpull0_p

* SHUNT PEAKING
* coil_shunt hangs from lsh to vss. With this block in series it cancels the tail node's 0.39 pF at 4.8 GHz, so the
* injected current goes to the pair rather than into the node capacitance.
xblock tail lsh sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, -0.34 nH at 4.8 GHz, small beside the coil

.ends
