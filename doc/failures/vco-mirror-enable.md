The first enable switch of the VCO tail mirror was a 2 um NMOS in series between the PMOS copy and the NMOS diode. With its source at the diode voltage (0.85 V) it had little gate drive, dropped 0.8 V at 100 uA and pushed the copy into triode, so the tail received about half its current.

The switch is now a PMOS on enb, whose source sits at the copy's drain near 1.2 V. It leaves the copy 0.55 V or more against a saturation voltage of about 0.15 V, and a minimum NMOS on the diode node holds the tail off while en is low.
