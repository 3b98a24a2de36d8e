The PFD loses a reference edge that arrives shortly after the div edge that resets it, which the
loop bench showed at ss_125C_1v71 when it placed its phase step. The pfd bench now measures this
blind zone on both inputs: a copy whose up output was set a cycle before is reset by div, and the
next ref_in edge comes a given time after that div edge. The edge is seen when up is high halfway
to the following reset. At ss_125C_1v71 the shortest delay seen was 0.62 ns for ref_in and 0.64 ns
for div.

An edge is lost while reset is high, because arm is held low and cannot charge once the clock has
risen. The zone is the reset loop (the set node, the NAND, the reset driver, arm, hold and back)
and the time arm needs to recharge through its two series PMOS. Wider arm PMOS alone did not move
it, and a larger reset driver and hold pull-up made it longer, since the pull-up then fights the
evaluating stack.

The NAND is now 3 um and the arm PMOS 2 um, which takes the zone to 0.53 ns at ss_125C_1v71 and
0.43 ns at tt, and shortens the overlap of up and dn by 8 ps at tt and 23 ps at ss_125C_1v71.
