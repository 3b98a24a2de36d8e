.subckt cml_buf vdd vss inp inn iref outp outn

* TAIL BIAS
xdiode iref iref vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ PMOS unit, holds iref near 0.65 V inside the sink's range
xcopy mirror iref vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ two PMOS units, 50 uA
xndiode mirror mirror vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS tail unit, 12.5 uA/um
xmirror_cap mirror vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, keeps the tail gates quiet

* INPUT COUPLING
* The input is AC coupled and biased at 1.12 V, which leaves the first tail 0.45 V or more whatever the
* tank common mode does over the corners.
xbias_top vdd cm vss sky130_fd_pr__res_high_po_0p35 l=24 $ with xbias_bottom, 1.12 V and 25 uA
xbias_bottom cm vss vss sky130_fd_pr__res_high_po_0p35 l=40 $ as xbias_top
xcm_cap cm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, AC ground for xrbias_p and xrbias_n
xcouple_p inp gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, in series with the pair gate about 20 fF on each tank side
xcouple_n inn gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ as xcouple_p
xrbias_p gp cm vss sky130_fd_pr__res_high_po_0p35 l=20 $ 20.9 k, a 60 MHz corner with xcouple_p
xrbias_n gn cm vss sky130_fd_pr__res_high_po_0p35 l=20 $ as xrbias_p

* FIRST STAGE
xload1_p vdd mid_n vss sky130_fd_pr__res_high_po_2p85 l=2.7 $ 450 ohm, 0.4 V swing at 0.9 mA
xload1_n vdd mid_p vss sky130_fd_pr__res_high_po_2p85 l=2.7 $ as xload1_p
xin1_p mid_n gp tail1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ small, switches fully on the tank swing
xin1_n mid_p gn tail1 vss sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as xin1_p
xtail1 tail1 mirror vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=72 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8 $ 18 tail units, 0.9 mA

* OUTPUT STAGE
xload2_p vdd outn vss sky130_fd_pr__res_high_po_5p73 l=0.92 $ 125 ohm, 0.5 V differential swing at 2 mA
xload2_n vdd outp vss sky130_fd_pr__res_high_po_5p73 l=0.92 $ as xload2_p
xin2_p outn mid_p tail2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ switches 2 mA on the 0.4 V first-stage swing
xin2_n outp mid_n tail2 vss sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ as xin2_p
xtail2 tail2 mirror vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2 $ 40 tail units, 2 mA

.ends
