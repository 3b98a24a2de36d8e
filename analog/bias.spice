.subckt bias vdd vss en iref0 iref1 iref2 iref3 iref4 iref5 icp_ref

* ENABLE
* en low holds pg at vdd and every NMOS gate line at vss, and opens the divider, so no branch conducts.
xen_n enb en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xen_p enb en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
xoff_pg pg en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, no current
xoff_ng ng enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current
xoff_nb nb enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current
xoff_cb cb enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current
xoff_g g enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current

* Starting values for the operating point. Without them gmin stepping in the VCO benches overflowed the varactor model.
.nodeset v(pg)=0.6 v(ng)=0.78 v(nb)=0.73 v(cb)=1.05 v(g)=0.72 v(gz)=0.72 v(ob)=0.73 v(x)=0.9 v(div)=0.9 v(tail)=0.17 v(rs)=0.08 v(s)=0.03 v(ni)=0.25 v(xs)=0.25 v(os)=0.25

* CONSTANT-GM CORE
xcore_n1 ng ng vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 25 uA at 6 uA/um, gm/ID 11 (sizing/gmid_nfet_01v8.csv)
xcore_n2 pg ng rs vss sky130_fd_pr__nfet_01v8 l=0.6 w=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ four xcore_n1 units, so the gm of xcore_n1 follows 1/Rs
* Rs is n-diffusion, whose resistance rises 0.14 %/K. Against the falling mobility it holds the core current
* within 17 % of tt from ss at -40 C to ff at 125 C, where a poly Rs let it move from -31 % to +44 %.
xcore_rs rs vss vss sky130_fd_pr__res_generic_nd w=1 l=27.5 $ Rs, 3.3 k for 25 uA at tt
xcore_p1 ng pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.6 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ PMOS unit, 25 uA at 3 uA/um (sizing/gmid_pfet_01v8.csv)
xcore_p2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.6 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ PMOS unit

* START-UP
* With the core off, xsu_pull lifts s and xsu_kick draws current from pg. Once ng is up,
* xsu_sense holds s near vss, which leaves xsu_kick off in operation.
xsu_pull s enb vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, 1 to 2 uA
xsu_sense s ng vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of xcore_n1, about 6 uA against xsu_pull
xsu_kick pg s vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts the core within 30 ns of en
xsu_off s enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no current

* SINK BIAS
* Wide-swing cascode mirror. Every sink unit and its input see the same drain voltage.
xmir_p nb pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.6 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ PMOS unit
xmir_c nb cb ni vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode unit, long for output resistance
xmir_n ni nb vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ sink unit, 25 uA at 3 uA/um, saturated from 0.12 V (sizing/gmid_nfet_01v8.csv)
xcas_p cb pg vdd vdd sky130_fd_pr__pfet_01v8 l=0.6 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half a PMOS unit, 12.5 uA
xcas_n cb cb vss vss sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode gate, leaves 0.2 to 0.32 V across the sink units over the corners

* SINKS
xsink0_c iref0 cb m0 vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode unit
xsink0_n m0 nb vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ sink unit
xsink1_c iref1 cb m1 vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode unit
xsink1_n m1 nb vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ sink unit
xsink2_c iref2 cb m2 vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode unit
xsink2_n m2 nb vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ sink unit
xsink3_c iref3 cb m3 vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode unit
xsink3_n m3 nb vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ sink unit
xsink4_c iref4 cb m4 vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode unit
xsink4_n m4 nb vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ sink unit
xsink5_c iref5 cb m5 vss sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode unit
xsink5_n m5 nb vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ sink unit

* PUMP REFERENCE DIVIDER
xdiv_switch dsw enb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ wide, its 0.1 k raises the forced voltage by 0.04 %
xdiv_top dsw div vss sky130_fd_pr__res_high_po_0p35 l=120 $ 120 k at tt (103 to 141 k over the corners), 7.5 uA
xdiv_bottom div vss vss sky130_fd_pr__res_high_po_0p35 l=120 $ as xdiv_top

* RREF
* Rref is 25 units of the loop filter's R1 unit against the 8 of R1. Equal units keep the ratio
* exact at every resistor corner, where single resistors of two lengths drift through their heads.
xref_r0 vdd r1 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r1 r1 r2 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r2 r2 r3 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r3 r3 r4 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r4 r4 r5 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r5 r5 r6 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r6 r6 r7 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r7 r7 r8 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r8 r8 r9 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r9 r9 r10 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r10 r10 r11 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r11 r11 r12 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r12 r12 r13 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r13 r13 r14 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r14 r14 r15 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r15 r15 r16 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r16 r16 r17 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r17 r17 r18 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r18 r18 r19 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r19 r19 r20 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r20 r20 r21 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r21 r21 r22 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r22 r22 r23 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r23 r23 r24 vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k
xref_r24 r24 x vss sky130_fd_pr__res_high_po_2p85 l=8.95 $ R1 unit, 1.16 k

* OTA
* The OTA holds x at the divider tap, so vdd/2 lies across Rref and xref_n carries vdd/2/Rref.
* At enable, Cc lifts x above vdd by up to 0.6 V for about 10 ns before xref_n takes over.
xota_tail tail nb vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=3.2 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56 $ 0.4 sink unit, 9 uA
xota_a g div tail vss sky130_fd_pr__nfet_01v8 l=2 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long for gain, near weak inversion
xota_b ob x tail vss sky130_fd_pr__nfet_01v8 l=2 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as xota_a
xota_pa g ob vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ wide, so ob sits near g and the systematic offset stays within 0.1 %
xota_pb ob ob vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as xota_pa
xota_rz g gz vss sky130_fd_pr__res_high_po_0p69 l=10 $ 5.2 k, twice 1/gm of xref_n, puts the Miller zero in the left half-plane
xota_cc gz x sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.46 pF, phase margin near 80 deg at every corner

* PUMP REFERENCE OUTPUT
xref_c x cb xs vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ cascode, as the sink cascode units
xref_n xs g vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 31 uA at 3.1 uA/um, as the sink units
xicp_c icp_ref cb os vss sky130_fd_pr__nfet_01v8 l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xref_c
xicp_n os g vss vss sky130_fd_pr__nfet_01v8 l=0.6 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xref_n
.ends
