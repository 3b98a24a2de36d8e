With three varactor slices of equal size at 1.03, 1.33 and 1.63 V, the VCO gain peaked near 1.0 V at tt but near 0.78 V at ss_125C_1v71 and 1.15 V at ff_n40C_1v89. The kit moves the varactor threshold by 0.11 V either way at those corners, and the offsets, taken from vdd, move the same way by 5 %. With the slices at 0.95, 1.25 and 1.55 V, the lowest band at ss reached only 55 MHz above its 0.85 V frequency, short of the 60 MHz that calibration needs.

The offsets now run from 0.67 to 1.72 V over four slices, and the two outer slices are the larger ones (64 and 70 fingers against 44). The gain curve is flatter over the window, each band reaches 60 MHz or more either side of 0.85 V at every corner, and the gain at the preset stays within a few percent of 2 pi x 220 MHz/V.

With the offsets taken from the clamp and the tail of 66 units at 4 uA/um (a design that was not kept, doc/failures/vco-bank-shift.md), the gain at the preset is 247, 209 and 266 MHz/V at tt, ss and ff (203 and 278 at the slow and cold and the fast and hot crossings), against 2 pi x 220 MHz/V within 12 % in the architecture's loop budget (194 to 246 MHz/V). tt is just over (247 against 246 MHz/V), and ff and the fast and hot crossing are out. No further attempt was run. The analysis below is for the next one.

- The flat gain of the earlier design came from the corner supplies, not from the circuit. Its offsets followed vdd, so they sat 5 % low at ss (1.71 V) and 5 % high at ff (1.89 V), which held the gain within a few percent at the corners. On the chip the supply does not follow the process, and the same offsets gave -678 MHz/V of pushing at tt, so that path stays closed.
- The clamp's VGS now rises 2 % at ss and falls 3 % at ff. To bring ss up and ff down as before, the offsets must move about 7 % down at ss and 8 % up at ff from where they are now. A VGS with a negative temperature coefficient would do that at the corners (hot ss, cold ff), but it would move the crossings (cold ss, hot ff) the wrong way by the same amount and widen the spread there.
- At 0.85 V the control voltage lies between the 0.67 and 1.12 V slices, which are 0.45 V apart, where the upper slices are 0.13 and 0.21 V apart. The gain there depends on where the edges of those two slices fall, and the kit moves them by about 0.11 V at ss and ff. A fifth slice near 0.9 V, with the outer slices trimmed to keep the reach, should make the gain flatter over such a shift. It costs some of the band overlap, which has 36 % against 25 % at ss.
- The usual fix is in the loop. Trimming the pump current from a gain measured during the band search (two counts at 0.75 and 0.95 V) holds Icp x Kvco, and with it fc, whatever the varactor does.
