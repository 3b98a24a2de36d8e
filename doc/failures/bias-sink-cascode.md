In the first cut, the diode that sets the sink cascode gate (1 um by 0.6 um) left the sink devices 0.11 V of drain voltage against a saturation voltage of 0.23 V. They ran in triode, so the sink currents and icp_ref followed their output voltages.

We lengthened the diode to 2 um and widened the sink devices to 8 um for a saturation voltage of 0.12 V. The sink devices now have 0.2 to 0.32 V across them over the corners, and each sink holds its current to within 0.3 % from 0.5 V up to vdd at ss_125C_1v71.
