With en low, the first cut of the bias cell drew 91 uA at tt. The divider switch sat at the bottom of the divider, so with the cell off both OTA inputs rose to vdd. The switch that holds the OTA output at vss then completed a path from vdd through the diode-connected load and both input devices, which conducted in reverse.

We moved the divider switch to the top as a PMOS. With the cell off the tap now falls to vss and the input device on that side is cut off. The off current is 1.7 nA at tt and 34 nA at ss_125C_1v71 (bias_off_na of the bias bench).
