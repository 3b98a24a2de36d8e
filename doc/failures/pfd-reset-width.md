The first cut of the PFD had a NOR of the hold nodes followed by two inverters as the reset path. up and dn were high together for 246 ps at tt and 339 ps at ss_125C_1v71, past the 150 to 250 ps we aim at. The loop ran through the weakly driven hold nodes, which the NOR loaded further, and through three gates.

We took the reset from a NAND of the set nodes and one driver, without a delay line, and widened the parts of the loop. The overlap is now 146 ps at ff_n40C_1v89, 186 ps at tt and 246 ps at ss_125C_1v71. The spread between the corners (a factor of 1.68) is that of the gates themselves and about equal to the ratio of the window's ends, so the ends sit within 3 % of its edges. We did not try a delay cell of poly resistor and MIM capacitor. The kit's corner files move both up at ss (14 % and 11.5 %) and both down at ff, so its spread would be about as wide.
