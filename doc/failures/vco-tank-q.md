With varactor fingers of 5 x 0.5 um and band switches of 0.12 um per fF of bank capacitance, the VCO swung 0.98 V differential peak at ss_125C_1v71 in the lowest band at 0.4 V. Small-signal runs at 4.8 GHz showed why. The kit's varactor has a Q of 1 to 2 wherever it accumulates, because the model's series resistance through well and gate grows with the finger's length and width, and the switched bank had a Q of 6 at ss.

We moved to fingers of 2 x 0.18 um, whose Q stays at 5 or above, and widened the switches to 0.4 um per fF, which gives the bank a Q of 26 at ss while its off capacitance stays below a fifth of the on value. With the same pairs and tail, the swing at that point rose to 1.33 V.
