With R1 drawn a decade long (the filter fault), the model bench stopped instead of printing a figure:
R1, C1 and C2 missed the filter's measured admittance by 0.102 in log magnitude and angle, over the
limit of 0.05. The fit ran up to 300 MHz, and a resistor ten times longer has ten times the capacitance
to the substrate spread along a hundred times the resistance, so its own RC corner fell to a few tens of
MHz, inside the fitted span. The lumped R1, C1 and C2 fitted the nominal filter to 300 MHz only because
its resistor's corner lies far above that.

The fit now stops at 30 MHz, ten times the planned fc and above the 13.5 MHz pole, where the loop gain
has fallen to about 1 %. The nominal filter fits to the same R1, C1 and C2 to four figures (9.30 k,
25.74 pF, 0.242 pF at tt from the filter's AC table), and the faulty one gives 82.1 k with the same
limit of 0.05, so its figures are printed and the bandwidth row judges them.

The clean-clone run that followed still stopped on the fault at ss_125C_1v71, where the resistors are
at their high corner and hot: worst error 0.064 at a 30 MHz top, and 0.053 at 25 MHz, from the filter's
AC table alone (the deck of the model bench with the fault's lpf at each corner). The fit now stops at
20 MHz, which the fault meets at every corner (82.2 k at tt, 98.8 k at ss, 68.5 k at ff). The nominal
filter gives the same R1, C1 and C2 to four figures at every top from 15 to 30 MHz (9.30 k, 25.74 pF,
0.242 pF at tt; 11.12 k, 28.84 pF, 0.275 pF at ss; 7.77 k, 22.80 pF, 0.212 pF at ff), so the rows move
by nothing.
