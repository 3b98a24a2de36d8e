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

* BIAS
xbias_resistor ref_supply bias_n vss sky130_fd_pr__res_high_po_0p69 l=202.4 $ 100 k, 9 to 13 uA over the corners
xbias_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short tails keep bias_n light, so it settles in tens of ns

* BANDGAP CORE
* The PNP bases and collectors are on vss. Q2 is forty units around Q1 in a 7 x 7 array with eight dummies.
xq1 vss vss core_a sky130_fd_pr__pnp_05v5_W3p40L3p40 $ larger of the two kit PNPs, for matching
xq2 vss vss q2_emitter sky130_fd_pr__pnp_05v5_W3p40L3p40 m=40 $ the kit subcircuit takes m (97 mV delta VBE at 10 uA in a plain op run, ln 40 gives 95 mV), so the amplifier's offset reaches the output about four times
xr1a_0 core_a ctat_a1 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ R1, eleven 54.6 um units, the same unit as R0 and R3 so that only ratios matter
xr1a_1 ctat_a1 ctat_a2 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1a_2 ctat_a2 ctat_a3 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1a_3 ctat_a3 ctat_a4 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1a_4 ctat_a4 ctat_a5 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1a_5 ctat_a5 ctat_a6 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1a_6 ctat_a6 ctat_a7 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1a_7 ctat_a7 ctat_a8 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1a_8 ctat_a8 ctat_a9 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1a_9 ctat_a9 ctat_a10 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1a_10 ctat_a10 vss vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1b_0 core_b ctat_b1 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ R1, as r1a
xr1b_1 ctat_b1 ctat_b2 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1b_2 ctat_b2 ctat_b3 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1b_3 ctat_b3 ctat_b4 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1b_4 ctat_b4 ctat_b5 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1b_5 ctat_b5 ctat_b6 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1b_6 ctat_b6 ctat_b7 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1b_7 ctat_b7 ctat_b8 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1b_8 ctat_b8 ctat_b9 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1b_9 ctat_b9 ctat_b10 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr1b_10 ctat_b10 vss vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr0_0 core_b ptat1 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ R0, two units, sets the PTAT share for a flat output from -40 to 125 C
xr0_1 ptat1 q2_emitter vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xmirror_a core_a mirror_gate source_a ref_supply sky130_fd_pr__pfet_01v8_lvt l=4 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ low-threshold, so the gate stays above the amplifier's floor at ss and -40 C
xdegen_a0 ref_supply source_a vss sky130_fd_pr__res_high_po_1p41 l=200 $ 0.2 V of degeneration, two strips for area
xdegen_a1 ref_supply source_a vss sky130_fd_pr__res_high_po_1p41 l=200 $ as degen_a0
xmirror_b core_b mirror_gate source_b ref_supply sky130_fd_pr__pfet_01v8_lvt l=4 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ as mirror_a
xdegen_b0 ref_supply source_b vss sky130_fd_pr__res_high_po_1p41 l=200 $ as degen_a0
xdegen_b1 ref_supply source_b vss sky130_fd_pr__res_high_po_1p41 l=200 $ as degen_a0
xmirror_out reference mirror_gate source_out ref_supply sky130_fd_pr__pfet_01v8_lvt l=4 w=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ copy into R3; its match to mirror_b is most of the output spread
xdegen_out0 ref_supply source_out vss sky130_fd_pr__res_high_po_1p41 l=200 $ as degen_a0
xdegen_out1 ref_supply source_out vss sky130_fd_pr__res_high_po_1p41 l=200 $ as degen_a0
xr3_0 reference out1 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ R3, seven and a half units, 0.85 V
xr3_1 out1 out2 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr3_2 out2 out3 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr3_3 out3 out4 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr3_4 out4 out5 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr3_5 out5 out6 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr3_6 out6 out7 vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ unit
xr3_7a out7 vss vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ two units in parallel make the half unit
xr3_7b out7 vss vss sky130_fd_pr__res_high_po_1p41 l=54.6 $ half unit

* CORE AMPLIFIER
* mirror_gate rises when core_b is above core_a.
xamp_in_b amp_mirror core_b amp_tail vss sky130_fd_pr__nfet_01v8_lvt l=4 w=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ 640 um2 for a 0.3 mV offset; low-threshold for the 0.53 V input at 125 C
xamp_in_a mirror_gate core_a amp_tail vss sky130_fd_pr__nfet_01v8_lvt l=4 w=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ as amp_in_b
xamp_load_in amp_mirror amp_mirror amp_source_in ref_supply sky130_fd_pr__pfet_01v8_lvt l=2 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ degenerated load, small for a mirror pole above 20 MHz
xamp_load_out mirror_gate amp_mirror amp_source_out ref_supply sky130_fd_pr__pfet_01v8_lvt l=2 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as amp_load_in
xamp_degen_in ref_supply amp_source_in vss sky130_fd_pr__res_high_po_1p41 l=100 $ 0.2 V at 9 uA, which puts amp_mirror near the mirror gate's level
xamp_degen_out ref_supply amp_source_out vss sky130_fd_pr__res_high_po_1p41 l=100 $ as amp_degen_in
xamp_tail amp_tail bias_n vss vss sky130_fd_pr__nfet_01v8 l=1 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the bias, for 2 V/us at the mirror gate
xcomp_gate mirror_gate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, dominant pole
xcomp_lead source_b ref_supply sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, bypasses degen_b above 3 MHz for phase margin

* START-UP
* While reference is below about 0.5 V the mirror gate is tied to a replica of two mirror units, which
* lifts the core past the state with both PNPs off. xcomp_gate goes to vss rather than the supply, so the
* gate starts near its working level when the header opens.
xreplica_degen ref_supply replica_source vss sky130_fd_pr__res_high_po_1p41 l=50 $ half of a mirror's degeneration for two units
xreplica replica_gate replica_gate replica_source ref_supply sky130_fd_pr__pfet_01v8_lvt l=4 w=128 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ two mirror units
xreplica_sink replica_gate bias_n vss vss sky130_fd_pr__nfet_01v8 l=1 w=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 1.75 times the bias, near the working current of two units
xstart_sense_p reference_low reference ref_supply ref_supply sky130_fd_pr__pfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the sense trips near 0.5 V
xstart_sense_n reference_low reference vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips near 0.5 V
xstart_drive_p startup_gate reference_low ref_supply ref_supply sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xstart_drive_n startup_gate reference_low vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xstart_pass mirror_gate startup_gate replica_gate mirror_gate sky130_fd_pr__pfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ well on mirror_gate, which avoids body effect at ss and -40 C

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
