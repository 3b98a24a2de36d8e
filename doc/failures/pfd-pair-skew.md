In the first cut of the PFD, up rose 79 ps before upb fell at tt (109 ps at ss_125C_1v71). upb came from hold through two inverters, and the first of them also drove the keeper, the slip delay and its NAND, while up came through a transmission gate and one inverter. The weak cross-coupled pair then had to fight the early output.

We moved both output paths onto the set node, which a 5 um inverter drives, with two inverters to up and a transmission gate and one inverter to upb, and took the reset gate from the set nodes as well. The largest crossing skew of either pair is now 4 to 6 ps over the corners (pair_skew_ps of the pfd bench).
