When the loop bench's runs became plain decks, the band and trim bits were first driven by
sources from ground. A high band pin of vco_core draws 22 uA through its 40.8 k level resistor,
and that current then no longer passed through vsupply. power_mw at tt read 25.713 mW, against
25.752 mW from the bench before
(`signoff sim signoff/howvane.toml loop --corner tt_27C_1v80`, schematic, both runs).

The bit sources now hang from vdd, each at vdd less the bit's level, so a high bit's current is
drawn from vsupply as it was from a pin tied to vdd. The same run then read 25.753 mW. A test holds
every code-bit source of the calibration and loop decks to vdd.
