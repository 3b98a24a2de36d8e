At the fast and hot crossing at low supply (ff models, 125 C, 1.71 V) the loop bench stopped in the model's fit with "R1, C1 and C2 do not describe the filter (worst error 0.505)", before any loop run. The filter's admittance at vctrl held a shunt conductance of 0.80 uS at 0.95 V (1.28 uS at 0.65 V and 0.70 uS at 1.05 V), which R1, C1 and C2 alone cannot give. At 10 kHz it was half of C1's susceptance.

It is the leakage of the preset switches. While preset is low the divider's bottom switch is off, so the tap rises to 1.705 V, and the PMOS halves of the two transmission gates sit with their gates at vdd and their sources at the tap. An operating point of the filter deck at 0.95 V gave 0.41 uA into vctrl, 0.11 uA through xtg_vctrl_p and 0.31 uA through xtg_zero_p (by R1), and 0.37 uA at 1.0 V. At tt and at the slow and cold crossing the fit finds 0.001 uS and none.

The fit now carries a shunt conductance beside R1, C1 and C2, prints it, and leaves it out of the loop, since 1 uS is under 4 % of C2's admittance at the bandwidth. At tt R1, C1 and C2 moved by under 1e-5. The leak is a DC current that the pump must take back every reference cycle, about 7 ps of static phase offset at 383 uA. The switches are unchanged.
