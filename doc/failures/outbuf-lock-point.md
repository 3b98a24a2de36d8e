The outbuf bench emulated the band search on tank frequencies read 3 to 6 ns after a plain start and kept bands 4, 4 and 5 at tt, ss and ff, where calibration on pll_core keeps 3, 4 and 3. A plain start leaves vctrl, the tail gate and the varactor gates away from their operating points, and the tank reads 1 to 3 % low until they settle after 50 to 150 ns. That is one or two band steps (about 85 MHz each). At tt band 4 read 4.775 GHz at the preset from a plain start and 4.862 GHz from the start state. The bench also kept the band whose count middle (n + 0.5) lay nearer the target, as calibration.successive_approximation does, while the sequencer compares whole counts and keeps its last trial on a tie.

Every run of the bench's deck now starts from the vco bench's start state at its own supply, and the band is kept by the sequencer's rule. The bench keeps bands 3, 4 and 3 at 0.967, 0.620 and 0.946 V. At the tt lock point the tank read 4.7996 GHz from 3 to 6 ns after the start state, and 4.7990 GHz from 190 to 200 ns of a plain run. At the ss lock point the two readings were 4.8000 and 4.7978 GHz. At ss bands 3 and 4 count 253 and 258, which tie by their middles, so the middle rule would keep band 3 there.

The start state does not make pushing readable early. At tt in band 3 at 0.967 V, with each supply's run started from its own start state, pushing read -161 MHz/V from 3 to 8 ns and -180 MHz/V from 25 to 30 ns, because each tank still drifts by 1 to 2 MHz against the 7 MHz that 40 mV moves it. The bench keeps the 25 to 30 ns reading. The vco bench reads its pushing from 3 to 6 ns after the same start, so its figure is likely low in magnitude by a similar share.
