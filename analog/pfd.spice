.subckt pfd vdd vss ref_in div preset up upb dn dnb slip

* INPUT BUFFERS
* Both inputs get the same two stages and the same load, so ref_in and div are aligned at the
* pins when the flip-flops fire together. The delay still grows with the input edge time, by
* about 30 ps from 50 to 200 ps edges, so ref_in must arrive with edges as fast as div's.
XMref_first_p ref_mid ref_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input load, about 2 fF
XMref_first_n ref_mid ref_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMref_first_p
XMref_second_p ref_clk ref_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the flip-flop's two clock gates
XMref_second_n ref_clk ref_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMref_second_p
XMdiv_first_p div_mid div vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMref_first_p
XMdiv_first_n div_mid div vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMref_first_n
XMdiv_second_p div_clk div_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMref_second_p
XMdiv_second_n div_clk div_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMref_second_n

* UP FLIP-FLOP
* The node arm is charged while the clock is low and cleared by reset. hold falls on the rising
* clock edge when arm is high, and stays low until reset. The keeper holds both states when a
* clock stops.
XMup_arm_top stack_up reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges arm soon after reset falls, so that an edge close behind a reset is still seen
XMup_arm_clock arm_up ref_clk stack_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMup_arm_top, light load on ref_clk
XMup_arm_clear arm_up reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears arm within one gate delay of reset
XMup_hold_pull hold_up arm_up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ restores hold against the keeper, part of the reset loop
XMup_hold_clock hold_up ref_clk eval_up vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ stack discharges hold in about 25 ps at tt
XMup_hold_arm eval_up arm_up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XMup_hold_clock
XMup_keep_p hold_up set_up vdd vdd sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, so the stack and XMup_hold_pull each win by far
XMup_keep_n hold_up set_up vss vss sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_keep_p
XMup_set_p set_up hold_up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ drives both output paths, the reset gate and the slip delay
XMup_set_n set_up hold_up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMup_set_p

* UP OUTPUTS
* Two inverters drive up and a transmission gate with one inverter drives upb, so the pair crosses
* together. Each driver's P/N ratio was set with the pfd bench, when the PFD drove the pump's switch
* gates, so that its pulse keeps the width of set_up.
XMup_mid_p mid_up set_up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.8 nf=2 ad=0.551 as=1.102 pd=4.38 ps=8.76 $ taper toward the output driver
XMup_mid_n mid_up set_up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMup_mid_p
XMup_drive_p up mid_up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.5 nf=4 ad=1.667 as=2.501 pd=12.66 ps=18.99 $ up drives the pump's first inverter for its dump switch, about 8 fF with the wire. Sized for the switch gate itself, which still matches better than a taper scaled down to this load (pfd bench)
XMup_drive_n up mid_up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XMup_drive_p
XMup_pass_n pass_up vdd set_up vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ always on, its delay stands in for XMup_mid
XMup_pass_p pass_up vss set_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as XMup_pass_n
XMupb_drive_p upb pass_up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ upb drives the pump's first inverter for its up switch, P/N 2, kept as XMup_drive_p
XMupb_drive_n upb pass_up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XMupb_drive_p
XMupb_tie_p upb up vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak cross-coupled pair pulls the crossings together
XMupb_tie_n upb up vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMupb_tie_p
XMup_tie_p up upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMupb_tie_p
XMup_tie_n up upb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMupb_tie_p

* DOWN FLIP-FLOP
XMdn_arm_top stack_dn reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMup_arm_top
XMdn_arm_clock arm_dn div_clk stack_dn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMup_arm_clock, light load on div_clk
XMdn_arm_clear arm_dn reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMup_arm_clear
XMdn_hold_pull hold_dn arm_dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as XMup_hold_pull
XMdn_hold_clock hold_dn div_clk eval_dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XMup_hold_clock
XMdn_hold_arm eval_dn arm_dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XMup_hold_clock
XMdn_keep_p hold_dn set_dn vdd vdd sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_keep_p
XMdn_keep_n hold_dn set_dn vss vss sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_keep_p
XMdn_set_p set_dn hold_dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ as XMup_set_p
XMdn_set_n set_dn hold_dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XMup_set_p

* DOWN OUTPUTS
XMdn_mid_p mid_dn set_dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.8 nf=2 ad=0.551 as=1.102 pd=4.38 ps=8.76 $ as XMup_mid_p
XMdn_mid_n mid_dn set_dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as XMup_mid_p
XMdn_drive_p dn mid_dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=4 ad=1.087 as=1.631 pd=8.66 ps=12.99 $ dn drives the pump's first inverter for its down switch, P/N 2.5, kept as XMup_drive_p
XMdn_drive_n dn mid_dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XMup_drive_n
XMdn_pass_n pass_dn vdd set_dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as XMup_pass_n
XMdn_pass_p pass_dn vss set_dn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as XMup_pass_n
XMdnb_drive_p dnb pass_dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.1 nf=2 ad=0.5945 as=1.189 pd=4.68 ps=9.36 $ dnb drives the pump's first inverter for its dump switch, weak P, kept as XMup_drive_p
XMdnb_drive_n dnb pass_dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XMupb_drive_n
XMdnb_tie_p dnb dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMupb_tie_p
XMdnb_tie_n dnb dn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMupb_tie_p
XMdn_tie_p dn dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMupb_tie_p
XMdn_tie_n dn dnb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMupb_tie_p

* RESET
* There is no delay line. The loop through this NAND, the reset driver and the flip-flops already
* holds up and dn together for 140 to 230 ps over the corners. An edge that comes while reset is high is
* lost, so the NAND is wide to keep the loop short.
* preset holds reset high, so up and dn stay low while the filter is preset and the pump can be
* enabled before the release. The series PMOS slows only the end of a reset, and the NMOS is
* minimum, so the overlap hardly moves.
XMboth_up_p both_b set_up both_top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ the NAND and reset driver set the overlap of up and dn, and the blind zone after it
XMboth_dn_p both_b set_dn both_top vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XMboth_up_p
XMboth_preset_p both_top preset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ opens the NAND's pull-up during preset, four times both pull-ups, so that the end of each reset and the blind zone hardly move
XMboth_up_n both_b set_up both_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XMboth_up_p
XMboth_dn_n both_stack set_dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XMboth_up_p
XMboth_preset_n both_b preset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds both_b low during preset, minimum so that it adds little load to the reset loop
XMreset_p reset both_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ drives four arm gates
XMreset_n reset both_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as XMreset_p

* UP SLIP DETECTOR
* set_up is delayed by four stages and ANDed with itself, so long_upb falls when up lasts longer
* than 0.58 ns at tt (0.43 ns at ff_n40C_1v89, 0.77 ns at ss_125C_1v71).
XMup_delay1_p delay1_up set_up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on set_up
XMup_delay1_n delay1_up set_up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_delay1_p
XMup_delay2_p delay2_up delay1_up vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
XMup_delay2_n delay2_up delay1_up vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_delay2_p
XMup_delay3_p delay3_up delay2_up vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_delay2_p
XMup_delay3_n delay3_up delay2_up vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_delay2_p
XMup_delay4_p late_up delay3_up vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_delay2_p
XMup_delay4_n late_up delay3_up vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_delay2_p
XMup_long_set_p long_upb set_up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small NAND, drives only XMslip
XMup_long_late_p long_upb late_up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMup_long_set_p
XMup_long_set_n long_upb set_up long_up_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMup_long_set_p
XMup_long_late_n long_up_stack late_up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMup_long_set_p

* DOWN SLIP DETECTOR
XMdn_delay1_p delay1_dn set_dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_delay1_p
XMdn_delay1_n delay1_dn set_dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_delay1_p
XMdn_delay2_p delay2_dn delay1_dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_delay2_p
XMdn_delay2_n delay2_dn delay1_dn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_delay2_p
XMdn_delay3_p delay3_dn delay2_dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_delay2_p
XMdn_delay3_n delay3_dn delay2_dn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_delay2_p
XMdn_delay4_p late_dn delay3_dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_delay2_p
XMdn_delay4_n late_dn delay3_dn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMup_delay2_p
XMdn_long_set_p long_dnb set_dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMup_long_set_p
XMdn_long_late_p long_dnb late_dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMup_long_set_p
XMdn_long_set_n long_dnb set_dn long_dn_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMup_long_set_p
XMdn_long_late_n long_dn_stack late_dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMup_long_set_p

* SLIP OUTPUT
XMslip_up_p slip long_upb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the route to the logic
XMslip_dn_p slip long_dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMslip_up_p
XMslip_up_n slip long_upb slip_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMslip_up_p
XMslip_dn_n slip_stack long_dnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMslip_up_p

* WIRE LOADS
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_slip slip vss 10f
.ends
