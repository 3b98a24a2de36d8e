The VCO core first took its reference through a 2 um PMOS diode, which held iref0 at 0.42 V. The bias cell's cascoded sinks are specified from 0.5 V, so the sink ran below its range. The current was still within 1 % at tt, but the margin was gone.

The diodes in vco_core and cml_buf are now the bias cell's consumer unit (8 um at 0.5 um, two fingers), which holds iref near 0.65 V at every corner, and the copies are built from the same unit.
