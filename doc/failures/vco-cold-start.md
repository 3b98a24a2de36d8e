At ss models, -40 C and 1.71 V (`signoff sim signoff/howvane.toml vco --corner ss_125C_1v71 --at temp=-40`) the VCO did not start. The core drew 0.22 mA and the tank kept only the 2.8 mV that was left of the bench's kick. At that crossing the kit's pfet_01v8 has a threshold of 1.08 V at L = 0.3 um and the NMOS pair 0.73 V, so the two pairs needed 1.81 V of gate drive between them before either conducted, more than the supply.

The PMOS pair is now the kit's low-Vt device (pfet_01v8_lvt) at its shortest length of 0.35 um, whose threshold is 0.59 V at that crossing and 0.34 V at tt. It is 250 um wide against 350 um before, because it conducts far more at the same size, and the tail ratio came down from 70 to 60, since the pairs now leave the tail more voltage. The gm/ID tables in sizing/ hold no low-Vt device, so the thresholds are taken from the kit's model at the crossing. At the slow and cold crossing the core now draws 6.0 mA and swings 1.48 V differential peak at least, and it draws 6.3 to 6.9 mA at the three corners, against 5.4 to 6.1 mA before.
