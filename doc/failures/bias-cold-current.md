At ss models, -40 C and 1.71 V the bias gave every iref 17.3 uA, 31 % below its 25 uA, and at ff models, 125 C and 1.71 V it gave 36.0 uA. At the slow and cold crossing the ILFD tail, mirrored from iref1, idled at 0.83 mA. The sinks were not the cause. A sweep of one sink's output at that crossing holds its current within 0.1 % from 0.35 V up, and the consumers' nodes sit at 0.47 V. The constant-gm core itself ran at 17.3 uA, since its current goes as one over the mobility and Rs squared, the mobility is highest when cold, and the poly Rs is highest when cold and at the high resistor corner.

Rs is now an n-diffusion resistor, whose resistance rises 0.14 %/K and offsets most of the mobility's change. At 1.71 V iref is 21.1 uA at the slow and cold crossing and 28.7 uA at the fast and hot one, and it stays within 3 % of 25 uA at the three corners. The gm of the consumers now moves more over temperature, which the VCO and the ILFD have the margin for. The bias also carries starting values for its operating point. Without them the vco bench's operating point went through gmin stepping in every run, and at ss with a 1.74 V supply an iterate overflowed inside the kit's varactor model.
