Rref and R1 were first drawn as single res_high_po resistors of one width and two lengths. Across the resistor corners the ratio R1/Rref moved by -0.2 % at ss_125C_1v71 and +0.16 % at ff_n40C_1v89 with the 0.69 um width, and by -0.06 % and +0.05 % with the 2.85 um width. The head resistance of a poly resistor has its own corner spread and is a larger share of the shorter resistor, so the ratio follows the corner.

Because the supply alone takes Icp x R1 to the edge of its 5 % window at both extremes, that drift was not acceptable. Both resistors are now strings of one unit (res_high_po_2p85, 8.95 um, 1.16 k), with 25 units in Rref and 8 in R1, and the ratio no longer depends on the resistor corner.
