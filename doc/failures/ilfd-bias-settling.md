In the first full bench runs the ILFD supply current fell from 3.2 to 2.2 mA over the 40 ns of each locked run, and the output phase was still creeping at 20 ns. The tail gate, the follower gates and the ILFD buffer inputs were fed through 29 to 74 k, which with their coupling capacitors gave time constants of 7 ns. When the VCO swing starts, the followers' mean source voltage rises by 80 mV and the tail gate's mean falls as its capacitance rectifies, and these steps decayed through those resistors.

The tail and follower feeds are now 9 k and 13 k, and the ILFD buffer's inputs settle through its own stage gain and a 22 k feedback resistor. The time constants are 2.5 ns or less, and the resistors are still many times the reactance of their coupling capacitors at the signal frequency. The current and the output phase settle within 12 ns, which is where the bench starts its lock window.
