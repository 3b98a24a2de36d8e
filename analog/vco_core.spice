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
* The ratio asks 7 mA, but the tail sits at 0.13 V in oscillation, near triode, and passes 5.8 mA at tt. The
* pairs need 1.6 V of threshold between them, so the tail gets what is left of 1.71 V at ss.
xtail tail gate vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=840 nf=210 ad=121.8 as=123 pd=900.9 ps=909.5 $ 70 times xndiode
xtail_cap tail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, shunts tail noise near 2f0

* CROSS-COUPLED PAIRS
xpmos_p outp outn vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=350 nf=70 ad=50.75 as=52.2 pd=370.3 ps=380.9 $ |VT| 0.94 V at this length (sizing/gmid_pfet_01v8.csv), width for 1.3 V swing at ss
xpmos_n outn outp vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=350 nf=70 ad=50.75 as=52.2 pd=370.3 ps=380.9 $ as xpmos_p
xnmos_p outp outn tail vss sky130_fd_pr__nfet_01v8 l=0.3 w=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3 $ VT 0.65 V (sizing/gmid_nfet_01v8.csv), narrower than xpmos_p by the mobility ratio
xnmos_n outn outp tail vss sky130_fd_pr__nfet_01v8 l=0.3 w=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3 $ as xnmos_p

* BAND BANK
* A high band bit opens its switch and raises the frequency. The open switch nodes are pulled to vdd, so the
* tank swing cannot forward-bias the switch junctions.
xbandb0_n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbandb0_p bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xbank0_p outp bankp0 sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6 $ 91 fF, a 75 MHz step near 4.8 GHz
xbank0_n outn bankn0 sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6 $ as xbank0_p
xswitch0 bankp0 bandb0 bankn0 vss sky130_fd_pr__nfet_01v8 l=0.15 w=36 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06 $ 0.4 um per fF of xbank0_p, Q 26 at ss
xpull0_p bankp0 band0 vss sky130_fd_pr__res_high_po_0p35 l=20 $ 22 k, the six take about 1 % of the tank loss
xpull0_n bankn0 band0 vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xpull0_p

xbandb1_n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbandb1_p bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xbank1_p outp bankp1 sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45 $ twice xbank0_p
xbank1_n outn bankn1 sky130_fd_pr__cap_mim_m3_1 w=9.45 l=9.45 $ as xbank1_p
xswitch1 bankp1 bandb1 bankn1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=72 nf=24 ad=10.44 as=11.31 pd=78.96 ps=85.54 $ twice xswitch0
xpull1_p bankp1 band1 vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xpull0_p
xpull1_n bankn1 band1 vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xpull0_p

xbandb2_n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xbandb2_p bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xbank2_p outp bankp2 sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4 $ four times xbank0_p
xbank2_n outn bankn2 sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4 $ as xbank2_p
xswitch2 bankp2 bandb2 bankn2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=144 nf=48 ad=20.88 as=21.75 pd=157.9 ps=164.5 $ four times xswitch0
xpull2_p bankp2 band2 vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xpull0_p
xpull2_n bankn2 band2 vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xpull0_p

* VARACTOR OFFSETS
* Taps at 0.67, 1.05, 1.41 and 1.72 V with vdd at 1.8 V. The outer slices are the larger ones, which flattens
* the gain over the window and leaves each band 60 MHz of reach either side of 0.85 V at ss and ff, where the
* varactor threshold moves by 0.11 V. The ladder stays on while en is low, because through the bias resistors
* and coupling capacitors it settles with a 70 ns time constant, too slow for the band search.
xladder4 vdd offset4 vss sky130_fd_pr__res_high_po_0p35 l=1.5 $ ladder, 28 uA in all
xladder3 offset4 offset3 vss sky130_fd_pr__res_high_po_0p35 l=9.5 $ ladder
xladder2 offset3 offset2 vss sky130_fd_pr__res_high_po_0p35 l=11 $ ladder
xladder1 offset2 offset1 vss sky130_fd_pr__res_high_po_0p35 l=11.6 $ ladder
xladder0 offset1 vss vss sky130_fd_pr__res_high_po_0p35 l=21.4 $ ladder

* VARACTOR SLICES
* Fingers of 2 x 0.18 um keep the varactor Q at 5 or above where it accumulates, against 1 to 2 for
* fingers of 5 x 0.5 um (ss_125C_1v71, 4.8 GHz).
* VM is the finger count of the kit's varactor model. Each coupling capacitor is about three times its
* slice's largest capacitance.
xcouple1_p outp varp1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.81 pF
xcouple1_n outn varn1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ as xcouple1_p
xvar1_p varp1 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=64 $ 64 fingers, low end of the window
xvar1_n varn1 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=64 $ as xvar1_p
xoffset1_p varp1 offset1 vss sky130_fd_pr__res_high_po_0p35 l=15 $ 16 k, the eight take about 2 % of the tank loss
xoffset1_n varn1 offset1 vss sky130_fd_pr__res_high_po_0p35 l=15 $ as xoffset1_p

xcouple2_p outp varp2 sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.59 pF
xcouple2_n outn varn2 sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ as xcouple2_p
xvar2_p varp2 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=44 $ 44 fingers
xvar2_n varn2 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=44 $ as xvar2_p
xoffset2_p varp2 offset2 vss sky130_fd_pr__res_high_po_0p35 l=15 $ as xoffset1_p
xoffset2_n varn2 offset2 vss sky130_fd_pr__res_high_po_0p35 l=15 $ as xoffset1_p

xcouple3_p outp varp3 sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.59 pF
xcouple3_n outn varn3 sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ as xcouple3_p
xvar3_p varp3 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=44 $ 44 fingers
xvar3_n varn3 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=44 $ as xvar3_p
xoffset3_p varp3 offset3 vss sky130_fd_pr__res_high_po_0p35 l=15 $ as xoffset1_p
xoffset3_n varn3 offset3 vss sky130_fd_pr__res_high_po_0p35 l=15 $ as xoffset1_p

xcouple4_p outp varp4 sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.90 pF
xcouple4_n outn varn4 sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ as xcouple4_p
xvar4_p varp4 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=70 $ 70 fingers, high end of the window
xvar4_n varn4 vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=70 $ as xvar4_p
xoffset4_p varp4 offset4 vss sky130_fd_pr__res_high_po_0p35 l=15 $ as xoffset1_p
xoffset4_n varn4 offset4 vss sky130_fd_pr__res_high_po_0p35 l=15 $ as xoffset1_p

.ends
