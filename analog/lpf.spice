.subckt lpf vdd vss preset vctrl

* R1 AND C1
xr1_0 vctrl r1 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k, as in the bias cell's Rref
xr1_1 r1 r2 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit
xr1_2 r2 r3 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit
xr1_3 r3 r4 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit
xr1_4 r4 r5 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit
xr1_5 r5 r6 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit
xr1_6 r6 r7 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit
xr1_7 r7 zero vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit
xc1_0 zero vss sky130_fd_pr__cap_mim_m3_1 w=39.93 l=39.93 $ 3.21 pF, eight plates make C1
xc1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=39.93 l=39.93 $ C1 plate
xc1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=39.93 l=39.93 $ C1 plate
xc1_3 zero vss sky130_fd_pr__cap_mim_m3_1 w=39.93 l=39.93 $ C1 plate
xc1_4 zero vss sky130_fd_pr__cap_mim_m3_1 w=39.93 l=39.93 $ C1 plate
xc1_5 zero vss sky130_fd_pr__cap_mim_m3_1 w=39.93 l=39.93 $ C1 plate
xc1_6 zero vss sky130_fd_pr__cap_mim_m3_1 w=39.93 l=39.93 $ C1 plate
xc1_7 zero vss sky130_fd_pr__cap_mim_m3_1 w=39.93 l=39.93 $ C1 plate

* C2
* The varactor wells, the pump output and the routes put about 1.1 pF on vctrl (model bench, measured
* by AC at the lock point), so the plate is what is left of the 1.33 pF.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ 0.23 pF

* PRESET
* The divider draws current only while preset is high. Both filter nodes are preset, so
* releasing preset leaves no charge to move through R1. C1 charges through the divider's 5.6 k,
* which sets the preset time to 0.56 to 0.97 us over the corners.
xinv_n presetb preset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xinv_p presetb preset vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xdiv_top vdd tap vss sky130_fd_pr__res_high_po_0p69 l=24.1 $ 11.9 k, 80 uA at tt and 100 uA at ff
xdiv_bottom tap dsw vss sky130_fd_pr__res_high_po_0p69 l=21.25 $ 10.5 k, with the switch sets 0.85 V at 1.8 V
xdiv_switch dsw preset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.1 k, counted in the bottom leg
xtg_vctrl_n tap preset vctrl vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ with its PMOS 1.3 k at 0.85 V, C2 is small
xtg_vctrl_p tap presetb vctrl vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xtg_vctrl_n
xtg_zero_n tap preset zero vss sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ with its PMOS 0.4 k at 0.85 V, small beside the divider
xtg_zero_p tap presetb zero vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ as xtg_zero_n
.ends
