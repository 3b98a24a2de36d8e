The first cut of the VCO core used a PMOS pair of 120 um and an NMOS pair of 48 um, both at L = 0.3 um, under a 6 mA tail. At tt it drew 0.7 to 2.5 mA and swung 0.4 to 1.3 V differential peak, and the tail sat in triode at the top of the stack. The kit's pfet_01v8 has a threshold of 0.94 V at this length (the NMOS 0.65 V), so the two pairs need 1.6 V of gate drive before they conduct, which leaves almost nothing of 1.71 V at ss.

We widened the pairs to 350 um (PMOS) and 150 um (NMOS), moved the tail to the bottom, where an NMOS tail needs less voltage, and sized the tail ratio for the swing at ss rather than for saturation. The tail now sits at about 0.13 V and the core draws 5.4 to 6.1 mA at the preset over the corners. The wide pairs carry most of the tank capacitance, so the coil came down to 0.93 nH to keep the band plan.
