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
* While preset is high a bandgap reference and a unity-gain buffer hold both filter nodes at 0.85 V.
* Everything below draws current only through the header that preset opens.
xinv_n presetb preset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xinv_p presetb preset vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xhead ref_supply presetb vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ L of 0.5 keeps the leakage in lock below 1 nA at ff and 125 C

* BANDGAP
xbandgap ref_supply vss reference bias_n bandgap

* BUFFER
xbuf_in_ref buf_mirror_a reference buf_tail vss sky130_fd_pr__nfet_01v8 l=4 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 320 um2 for a 0.3 mV offset
xbuf_in_tap buf_mirror_b tap buf_tail vss sky130_fd_pr__nfet_01v8 l=4 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ as buf_in_ref
xbuf_tail buf_tail bias_n vss vss sky130_fd_pr__nfet_01v8 l=1 w=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ three times the bias
xbuf_diode_a buf_mirror_a buf_mirror_a ref_supply ref_supply sky130_fd_pr__pfet_01v8 l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ large for matching, headroom left for the input pair at ss and -40 C
xbuf_diode_b buf_mirror_b buf_mirror_b ref_supply ref_supply sky130_fd_pr__pfet_01v8 l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as buf_diode_a
xbuf_source tap buf_mirror_a ref_supply ref_supply sky130_fd_pr__pfet_01v8 l=4 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ four times, 0.1 mA into C1 while slewing
xbuf_copy buf_sink_gate buf_mirror_b ref_supply ref_supply sky130_fd_pr__pfet_01v8 l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as buf_diode_a
xbuf_sink_diode buf_sink_gate buf_sink_gate vss vss sky130_fd_pr__nfet_01v8 l=4 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ sink mirror unit
xbuf_sink tap buf_sink_gate vss vss sky130_fd_pr__nfet_01v8 l=4 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ four times, as buf_source

* SWITCHES
xtg_vctrl_n tap preset vctrl vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ with its PMOS 1.3 k at 0.85 V, C2 is small
xtg_vctrl_p tap presetb vctrl vdd sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xtg_vctrl_n
xtg_zero_n tap preset zero vss sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ wide, since the PMOS is nearly off at 0.85 V with ss models at -40 C
xtg_zero_p tap presetb zero vdd sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ as xtg_zero_n
.ends
