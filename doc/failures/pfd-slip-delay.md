In the first cut, slip never fired, not even with ref_in 1 ns ahead. The four delay stages were 0.42 um devices at L = 1 um, and the delay came to more than 1.2 ns at tt. The final NAND also drove the 30 fF route with 0.84 um devices and added about 230 ps.

We shortened the delay stages to L = 0.5 um, kept the first stage at minimum length so it loads the set node lightly, and widened the final NAND to 2 um. slip now fires for pulses longer than 0.58 ns at tt, 0.43 ns at ff_n40C_1v89 and 0.77 ns at ss_125C_1v71. It fires in every cycle at 1 ns and in none at 0.2 ns at all three corners. The narrowest slip pulse at 1 ns is 476 ps, at ss_125C_1v71.
