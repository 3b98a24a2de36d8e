The first ILFD core (48 um pairs, 1.6 mA tail, the coil's own Q of 11) locked only from about 4.68 to 4.96 GHz at tt, 3 % either side of its free-running centre, against the 5 % that the trim search leaves room for. More injection did not help. A 1.0 mA tail with the same injection gave the same edges, and with 96 um pairs a 2 V VCO swing gave a narrower range than 1.2 V. The range was set by the tank Q, which the coil fixes at 10 to 12.

We load the tank with a 1 k differential kit resistor, which brings its Q to about 7, and widened the pairs to 288 um. With the shunt coil retuned for the larger pairs, the range at tt is now about 6 % either side of centre, at a free-running swing of about 0.24 V differential peak. The tail idles at 1.3 mA so that the core still starts at every trim code at ss_125C_1v71.
