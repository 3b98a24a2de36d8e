.subckt ilfd_buf vdd vss inp inn out

* PREAMPLIFIER
* An NMOS stage with a resistor load, biased at its own drain voltage. An inverter biased at its threshold needs
* Vtn + |Vtp|, about 2 V with ss models at -40 C, so at 1.71 V it sat in weak inversion and could not amplify the
* 65 mV per side of the free-running tank at 2.4 GHz.
xinput inp gate sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, four times the preamplifier's input with its Miller capacitance
xself gate pre vss sky130_fd_pr__res_xhigh_po_0p35 l=14 $ 103 k at tt (88 k to 118 k over the corners), which the stage gain divides at the gate, so the bias settles in a few ns
xpre pre gate vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 0.24 mA at 29 uA/um, gm/ID 9 (sizing/gmid_nfet_01v8.csv)
xload vdd pre vss sky130_fd_pr__res_high_po_0p35 l=4.3 $ 5.2 k at tt (4.5 k to 6.1 k over the corners), a gain near 4 from inp at 2.4 GHz into the next stage

* TANK BALANCE
xinput_dummy inn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, the preamplifier as inp sees it through xinput

* INVERTER STAGE
* Biased at its own threshold by the feedback resistor, so the amplified sine crosses it at the midpoint and the
* duty cycle stays near 50 %.
xcouple pre middle sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, four times the inverter's input capacitance
xfeedback middle first vss sky130_fd_pr__res_xhigh_po_0p35 l=3 $ 22 k at tt (19 k to 25 k over the corners), a 1.2 ns time constant with xcouple
xfirst_n first middle vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ FO4 67 ps at tt, 85 ps at ss (sizing/inverter_fo4.csv)
xfirst_p first middle vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS width, threshold near vdd/2

* OUTPUT STAGES
xsecond_n second first vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wider than xfirst_n to square the duty cycle that the resistor-loaded stage skews
xsecond_p second first vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xfirst_p, completes the swing at ss and -40 C
xout_n out second vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 to 80 % edges of 15 to 32 ps into the first TSPC clock over the corners
xout_p out second vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice xout_n

.ends
