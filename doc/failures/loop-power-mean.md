power_mw was vdd times the plain mean of the supply current sampled every 1 ns over the last eight cycles of the transistor run, while vctrl was still swinging after the phase step. The 1 ns samples alias the 150 MHz and 4.8 GHz supply current, and the swing of vctrl moves the VCO's current, so the figure was neither a whole number of cycles nor a locked loop.

power_mw is now the integral of the supply current over the four whole reference cycles of the transistor run that come before the first step, in lock, divided by their length, from the simulator's own time points.
