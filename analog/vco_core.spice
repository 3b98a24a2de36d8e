.subckt vco_core vdd vss en vctrl band0 band1 band2 iref outp outn

* ENABLE
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter

* TAIL MIRROR
xdiode iref iref vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ PMOS unit, holds iref near 0.65 V inside the sink's range
xcopy mirror iref vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ four PMOS units, 100 uA
xcopy_en mirror_n enb mirror vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide enough to leave xcopy saturated
xndiode mirror_n mirror_n vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ three tail units of 4 um
xhold mirror_n enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the tail off while en is low
xfilter mirror_n gate vss sky130_fd_pr__res_high_po_0p35 l=4.5 $ 5 k against the 3.7 pF tail gate, an 8 MHz pole that settles in 0.1 us

* TAIL
* The tail runs near triode in oscillation, so the pairs set the current as much as the ratio does.
xtail tail gate vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=744 nf=186 ad=107.88 as=109.04 pd=797.94 ps=806.52 $ 62 times xndiode, 5.75 mA at tt with the tank settled
xtail_cap tail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, shunts tail noise near 2f0

* CROSS-COUPLED PAIRS
* The pairs' thresholds must sum well below 1.71 V at ss and -40 C, where the regular PMOS alone is 1.08 V.
xpmos_p outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=250 nf=50 ad=36.25 as=37.70 pd=264.5 ps=275.1 $ low-Vt at its shortest length, |VT| 0.34 V at tt and 0.59 V at ss and -40 C in the kit's model
xpmos_n outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=250 nf=50 ad=36.25 as=37.70 pd=264.5 ps=275.1 $ as xpmos_p
xnmos_p outp outn tail vss sky130_fd_pr__nfet_01v8 l=0.3 w=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3 $ VT 0.65 V (sizing/gmid_nfet_01v8.csv), 0.73 V at ss and -40 C
xnmos_n outn outp tail vss sky130_fd_pr__nfet_01v8 l=0.3 w=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3 $ as xnmos_p

* BAND BANK
* A high band bit opens its switch and raises the frequency. The open switch nodes are pulled to half the band
* bit, near vdd/2, so the tank swing stays inside the rails. A closed switch's gate is driven from a rail at
* 0.92 vdd, which keeps its gate to body voltage, with the tank's ripple on it, below 1.89 V at ff.
xrail_top vdd switch_rail vss sky130_fd_pr__res_high_po_0p35 l=7.9 $ 8.8 k, with xrail_bottom 0.92 vdd and 16 uA
xrail_bottom switch_rail vss vss sky130_fd_pr__res_high_po_0p35 l=94 $ 101 k
xrail_decap switch_rail vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, holds the rail through a band change
xlevel0_top band0 open0 vss sky130_fd_pr__res_high_po_0p35 l=40 $ 40.8 k, 22 uA from the band bit when high
xlevel0_bottom open0 vss vss sky130_fd_pr__res_high_po_0p35 l=40 $ as xlevel0_top
xbandb0_n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbandb0_p bandb0 band0 switch_rail vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xbank0_p outp bankp0 sky130_fd_pr__cap_mim_m3_1 w=7.23 l=7.23 $ 109 fF, a 90 MHz step near 4.8 GHz, so the lowest band reaches 4.68 GHz at ss and -40 C
xbank0_n outn bankn0 sky130_fd_pr__cap_mim_m3_1 w=7.23 l=7.23 $ as xbank0_p
xswitch0 bankp0 bandb0 bankn0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=42 nf=14 ad=6.09 as=6.96 pd=46.06 ps=52.64 $ 0.39 um per fF of xbank0_p, Q 25 at ss
xpull0_p bankp0 open0 vss sky130_fd_pr__res_high_po_0p35 l=20 $ 20.9 k, the six take about 1 % of the tank loss
xpull0_n bankn0 open0 vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xpull0_p

xlevel1_top band1 open1 vss sky130_fd_pr__res_high_po_0p35 l=40 $ as xlevel0_top
xlevel1_bottom open1 vss vss sky130_fd_pr__res_high_po_0p35 l=40 $ as xlevel0_top
xbandb1_n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbandb1_p bandb1 band1 switch_rail vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xbank1_p outp bankp1 sky130_fd_pr__cap_mim_m3_1 w=10.35 l=10.35 $ twice xbank0_p
xbank1_n outn bankn1 sky130_fd_pr__cap_mim_m3_1 w=10.35 l=10.35 $ as xbank1_p
xswitch1 bankp1 bandb1 bankn1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=84 nf=28 ad=12.18 as=13.05 pd=92.12 ps=98.70 $ twice xswitch0
xpull1_p bankp1 open1 vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xpull0_p
xpull1_n bankn1 open1 vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xpull0_p

xlevel2_top band2 open2 vss sky130_fd_pr__res_high_po_0p35 l=40 $ as xlevel0_top
xlevel2_bottom open2 vss vss sky130_fd_pr__res_high_po_0p35 l=40 $ as xlevel0_top
xbandb2_n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbandb2_p bandb2 band2 switch_rail vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xbank2_p outp bankp2 sky130_fd_pr__cap_mim_m3_1 w=14.68 l=14.68 $ four times xbank0_p
xbank2_n outn bankn2 sky130_fd_pr__cap_mim_m3_1 w=14.68 l=14.68 $ as xbank2_p
xswitch2 bankp2 bandb2 bankn2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=168 nf=56 ad=24.36 as=25.23 pd=184.24 ps=190.82 $ four times xswitch0
xpull2_p bankp2 open2 vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xpull0_p
xpull2_n bankn2 open2 vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xpull0_p

* VARACTOR OFFSETS
* The taps are a resistor ratio of the clamp's VGS, so they follow neither vdd nor temperature. The clamp's VGS
* rises about 2 % at ss and falls about 3 % at ff. The offsets stay up while en is low,
* because through the bias resistors and coupling capacitors they settle with a 70 ns time constant.
* The nodeset keeps Newton's first steps off the varactor gates, where the kit's model overflows.
.nodeset v(offset4)=1.45 v(offset3)=1.33 v(offset2)=1.12 v(offset1)=0.67
xoffset_source offset4 iref vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ two PMOS units, 50 uA, 0.22 V of headroom at 1.71 V
xoffset_clamp offset4 offset1 vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VGS 0.67 V at tt, within 2 % from -40 to 125 C at its 22 uA
xoffset_decap offset4 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, the clamp loop's dominant pole
xladder3 offset4 offset3 vss sky130_fd_pr__res_high_po_0p35 l=4.3 $ taps 0.67, 1.12, 1.33 and 1.46 V at tt
xladder2 offset3 offset2 vss sky130_fd_pr__res_high_po_0p35 l=7.9 $ ladder
xladder1 offset2 offset1 vss sky130_fd_pr__res_high_po_0p35 l=17.5 $ ladder
xladder0 offset1 vss vss sky130_fd_pr__res_high_po_0p35 l=26.4 $ 27.2 k, 25 uA in the ladder

* VARACTOR SLICES
* Fingers of 2 x 0.18 um keep the varactor Q at 5 or above where it accumulates, against 1 to 2 for
* fingers of 5 x 0.5 um (ss_125C_1v71, 4.8 GHz).
* VM is the finger count of the kit's varactor model. Each coupling capacitor is about three times its
* slice's largest capacitance.
xcouple1_p outp varp1 sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4 $ 0.69 pF
xcouple1_n outn varn1 sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4 $ as xcouple1_p
xvar1_p varp1 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=54 $ 54 fingers, low end of the window
xvar1_n varn1 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=54 $ as xvar1_p
xoffset1_p varp1 offset1 vss sky130_fd_pr__res_high_po_0p35 l=15 $ 15.9 k, the eight take about 2 % of the tank loss
xoffset1_n varn1 offset1 vss sky130_fd_pr__res_high_po_0p35 l=15 $ as xoffset1_p

xcouple2_p outp varp2 sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2 $ 0.47 pF
xcouple2_n outn varn2 sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2 $ as xcouple2_p
xvar2_p varp2 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=37 $ 37 fingers
xvar2_n varn2 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=37 $ as xvar2_p
xoffset2_p varp2 offset2 vss sky130_fd_pr__res_high_po_0p35 l=15 $ as xoffset1_p
xoffset2_n varn2 offset2 vss sky130_fd_pr__res_high_po_0p35 l=15 $ as xoffset1_p

xcouple3_p outp varp3 sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2 $ 0.47 pF
xcouple3_n outn varn3 sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2 $ as xcouple3_p
xvar3_p varp3 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=37 $ 37 fingers
xvar3_n varn3 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=37 $ as xvar3_p
xoffset3_p varp3 offset3 vss sky130_fd_pr__res_high_po_0p35 l=15 $ as xoffset1_p
xoffset3_n varn3 offset3 vss sky130_fd_pr__res_high_po_0p35 l=15 $ as xoffset1_p

xcouple4_p outp varp4 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 $ 0.75 pF
xcouple4_n outn varn4 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 $ as xcouple4_p
xvar4_p varp4 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=59 $ 59 fingers, high end of the window
xvar4_n varn4 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=59 $ as xvar4_p
xoffset4_p varp4 offset4 vss sky130_fd_pr__res_high_po_0p35 l=15 $ as xoffset1_p
xoffset4_n varn4 offset4 vss sky130_fd_pr__res_high_po_0p35 l=15 $ as xoffset1_p

* WIRE LOADS
* Routes as in the floorplan note. The varactor wells on vctrl cover about 670 um2 at 120 aF/um2.
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_varp1 varp1 vss 1f
cw_varn1 varn1 vss 1f
cw_varp2 varp2 vss 1f
cw_varn2 varn2 vss 1f
cw_varp3 varp3 vss 1f
cw_varn3 varn3 vss 1f
cw_varp4 varp4 vss 1f
cw_varn4 varn4 vss 1f
cw_well vctrl vss 80f

.ends
