During a convergence trial of the VCO deck, `.option rshunt=1e10` made the VCO tune the wrong way: the frequency fell by 23 MHz from 0.4 to 1.3 V. Driving the varactor network with the very waveforms recorded in the oscillator gave 96 fF of differential capacitance without the option and 12 fF with it, so the option breaks the kit's charge-based varactor model rather than the circuit.

No deck of the project sets rshunt. The vco bench converges with reltol=1e-4 and a start-up kick of 10 mV either side of vdd/2. Kicks of 0.2 V and more ended some runs with a cosh overflow in the varactor model and a time step too small.
