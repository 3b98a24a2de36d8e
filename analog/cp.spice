.subckt cp vdd vss en icp_ref up upb dn dnb vctrl

* REFERENCE INPUT
* The port is a diode through a cascode, so that the reference device and every output device
* work at the same drain voltage.
XMref ref_tap icp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ mirror unit, 31 uA, 1.3 uA/um is an overdrive of about 0.11 V at L 0.6 (sizing/gmid_pfet_01v8.csv)
XMref_cascode icp_ref pcascode ref_tap vdd sky130_fd_pr__pfet_01v8 L=0.3 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ cascode unit, 1.1 uA/um is an overdrive of 0.05 V at L 0.3 (sizing/gmid_pfet_01v8.csv), saturated up to vctrl = 1.3 V at ss

* CASCODE BIAS
* Each cascode gate is a replica diode plus one resistor drop, and that drop becomes the mirror
* devices' drain-source voltage. It is the reference current times a high-po resistor, so it
* scales with vdd and does not move with the resistor corner.
XMnbias_source nbias icp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ mirror unit
XMnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ NMOS mirror unit, 3.1 uA/um is an overdrive of 0.1 V at L 0.6 (sizing/gmid_nfet_01v8.csv)
XRpdrop vdd pdrop vss sky130_fd_pr__res_high_po_0p35 l=4.8 $ 5.7 k, 0.18 V across the mirror devices, just above their saturation voltage at ss
XMpcascode pcascode pcascode pdrop vdd sky130_fd_pr__pfet_01v8 L=0.3 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ replica of the cascode unit
XMpcascode_sink pcascode nbias vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ NMOS mirror unit
XMncascode_source ncascode icp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ mirror unit
XMncascode ncascode ncascode ndrop vss sky130_fd_pr__nfet_01v8 L=0.3 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ NMOS cascode unit, 2.2 uA/um is an overdrive of 0.03 V at L 0.3 (sizing/gmid_nfet_01v8.csv), saturated down to vctrl = 0.4 V at ss
XRndrop ndrop vss vss sky130_fd_pr__res_high_po_0p35 l=4.8 $ as XRpdrop

* NMOS MIRROR REFERENCE
XMnref_source nref_tap icp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ mirror unit
XMnref_source_cascode nmirror pcascode nref_tap vdd sky130_fd_pr__pfet_01v8 L=0.3 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ cascode unit
XMnref_cascode nmirror ncascode nref_bottom vss sky130_fd_pr__nfet_01v8 L=0.3 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ NMOS cascode unit
XMnref nref_bottom nmirror vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ NMOS mirror unit

* ENABLE
XMdisable_n disable en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMdisable_p disable en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMdisable_n
XMup_bias_pass_n up_cascode en pcascode vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a bias level, no current
XMup_bias_pass_p up_cascode disable pcascode vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMup_bias_pass_n
XMup_bias_off up_cascode en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the source cascode off
XMdown_bias_pass_n down_cascode en ncascode vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMup_bias_pass_n
XMdown_bias_pass_p down_cascode disable ncascode vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMup_bias_pass_n
XMdown_bias_off down_cascode disable vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the sink cascode off
XCup_cascode up_cascode vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF holds the gate against the switching node's kick
XCdown_cascode down_cascode vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ as XCup_cascode

* SWITCH DRIVERS
* Every switch gate is driven again here, so the current turns at the first inverter's mid-swing
* threshold and not in the slow tail of the PFD's edge. Driven straight from the PFD, the PMOS
* switch conducted only while upb was below about 0.45 V, and the static phase error reached 41 ps.
XMup_first_n up_mid up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the PFD
XMup_first_p up_mid up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMup_first_n, threshold near vdd/2
XMup_gate_n up_gate up_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ edges near 30 ps into the 40 um switch gate
XMup_gate_p up_gate up_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as XMup_gate_n
XMupb_first_n upb_mid upb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMup_first_n
XMupb_first_p upb_mid upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMup_first_p
XMupb_gate_n upb_gate upb_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XMup_gate_n
XMupb_gate_p upb_gate upb_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as XMup_gate_n
XMdn_first_n dn_mid dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMup_first_n
XMdn_first_p dn_mid dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMup_first_p
XMdn_gate_n dn_gate dn_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of XMup_gate_n for the 16 um switch gate
XMdn_gate_p dn_gate dn_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMdn_gate_n
XMdnb_first_n dnb_mid dnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMup_first_n
XMdnb_first_p dnb_mid dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMup_first_p
XMdnb_gate_n dnb_gate dnb_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMdn_gate_n
XMdnb_gate_p dnb_gate dnb_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMdn_gate_n

* SOURCE
XMup_source up_tail icp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=240 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.2 $ ten mirror units, 310 uA
XMup_cascode up_steer up_cascode up_tail vdd sky130_fd_pr__pfet_01v8 L=0.3 W=280 nf=40 ad=40.6 as=42.63 pd=291.6 ps=306.2 $ ten cascode units
XMup_switch vctrl upb_gate up_steer vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 45 mV drop at 310 uA and vctrl = 1.3 V at ss
XMup_dump dummy up_gate up_steer vdd sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as XMup_switch, so up_steer does not move when the current is steered

* SINK
XMdown_sink down_tail nmirror vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ ten NMOS mirror units, 310 uA
XMdown_cascode down_steer down_cascode down_tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=140 nf=20 ad=20.3 as=22.33 pd=145.8 ps=160.4 $ ten NMOS cascode units
XMdown_switch vctrl dn_gate down_steer vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 30 mV drop at 310 uA and vctrl = 0.4 V at ss
XMdown_dump dummy dnb_gate down_steer vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XMdown_switch

* DUMMY FOLLOWER
* Folded cascode with NMOS and PMOS input pairs, so that one pair or both conduct from 0.3 to
* 1.4 V at ss. The dummy capacitor is its load and sets the dominant pole.
XMfollow_n_plus nfold_plus vctrl ntail vss sky130_fd_pr__nfet_01v8 L=0.6 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ VT 0.62 V, the lowest of the three lengths (sizing/gmid_nfet_01v8.csv)
XMfollow_n_minus nfold_minus dummy ntail vss sky130_fd_pr__nfet_01v8 L=0.6 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as XMfollow_n_plus
XMfollow_n_tail ntail nbias vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ two NMOS mirror units, 62 uA
XMfollow_p_plus pfold_plus vctrl ptail ptail sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ short and in its own well, VT 0.70 V at L 0.15 against 1.0 V at L 0.6 (sizing/gmid_pfet_01v8.csv), so the pairs overlap at ss
XMfollow_p_minus pfold_minus dummy ptail ptail sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ as XMfollow_p_plus
XMfollow_p_tail ptail icp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ two mirror units, 62 uA
XMfold_top_plus nfold_plus icp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=72 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ three mirror units, 93 uA, more than the NMOS pair's whole tail
XMfold_top_minus nfold_minus icp_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=72 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 $ as XMfold_top_plus
XMfold_cascode_plus fold_mirror pcascode nfold_plus vdd sky130_fd_pr__pfet_01v8 L=0.3 W=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ two cascode units
XMfold_cascode_minus dummy pcascode nfold_minus vdd sky130_fd_pr__pfet_01v8 L=0.3 W=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ as XMfold_cascode_plus
XMfold_ncascode_plus fold_mirror ncascode pfold_plus vss sky130_fd_pr__nfet_01v8 L=0.3 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ two NMOS cascode units
XMfold_ncascode_minus dummy ncascode pfold_minus vss sky130_fd_pr__nfet_01v8 L=0.3 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74 $ as XMfold_ncascode_plus
XMfold_bottom_plus pfold_plus fold_mirror vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ three NMOS mirror units, low-voltage cascode mirror
XMfold_bottom_minus pfold_minus fold_mirror vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ as XMfold_bottom_plus
XCdummy dummy vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ 0.8 pF, follower phase margin above 80 deg at every corner

* WIRE LOADS
cw_up_steer up_steer vss 5f
cw_down_steer down_steer vss 5f
cw_dummy dummy vss 5f
cw_vctrl vctrl vss 5f
.ends
