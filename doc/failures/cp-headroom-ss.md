The first cut of the pump lost its current match at the ends of the control window at
ss_125C_1v71. In a DC sweep with the switches held, the source fell to 293.8 uA against a
312.0 uA sink at vctrl = 1.30 V (5.8 % apart), and the sink fell to 305.4 uA at 0.40 V.

The PMOS steering switch (10 um) dropped 168 mV at 310 uA, which left the source cascode with
74 mV across it, deep in triode. On the sink side the 4 um NMOS cascode unit ran at 7.8 uA/um
with a gate-source voltage of 0.81 V, so its saturation voltage no longer fitted below 0.40 V.

We widened the switches to 40 um (PMOS) and 16 um (NMOS) and the cascode units to 28 um and
14 um, and shortened the resistors that set the mirror devices' drain voltage from 6.4 k to
5.7 k (0.18 V). Every device of both stacks is now saturated at 0.40 V and at 1.30 V at
ss_125C_1v71, and the source and sink match within 1.3 % over the window at all three corners.
