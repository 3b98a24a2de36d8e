The VCO buffer's follower sinks were first L = 0.15 um devices mirrored from a diode at 0.87 V, while the sinks themselves sit at 0.5 V. Their current was 0.55 mA at tt against 0.7 mA intended, and 0.41 to 0.69 mA over the corners, because at this length the output conductance is about 0.45 of the current per volt.

The sinks and their replica are now L = 0.3 um, with gm/gds near 60. Each follower carries 0.60 to 0.70 mA over the corners, and the buffer draws 1.36 to 1.61 mA in operation.
