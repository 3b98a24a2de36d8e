The open trim switches had their nodes pulled to vdd through 51 k from the inverted bit, so the tank swing coupled through the trim capacitors carried them to about 2.24 V against a gate at 0 V, over the 1.8 V rating of the thin-oxide switch. Moving the open nodes to vdd/2 alone was not enough. A closed switch then had its nodes at 0 V, and the tank's common mode at 4.8 GHz, coupled through the same capacitors, took them about 30 mV below ground, which put 1.83 V across the gate at tt and would exceed 1.89 V at ff.

The pull resistors now return to a level per bit, driven by a small inverter that sits between vmid (vdd/2) and vlow (0.15 V) from a resistor ladder. An open switch idles at vdd/2 and swings about 0.6 to 1.2 V in lock, and a closed one idles at 0.15 V and stays between 0.12 and 0.17 V. The largest voltage across two terminals of any trim switch is now its gate to its body when closed, which is vdd. The ilfd bench prints it as switch_stress_v at every corner.
