The varactor offsets came from a resistor ladder between vdd and vss, so every offset moved with the supply, and with it the frequency by 100 to 150 MHz per volt. That pushing would dominate the jitter from supply ripple.

The offsets are now taps of a resistor ladder across a low-Vt NMOS clamp whose gate is the lowest tap, fed with 50 uA from the bias current. The taps are a resistor ratio of the clamp's VGS, so they follow neither the supply nor, at this current density, the temperature. Because the PMOS feed needs headroom at 1.71 V, the top tap came down from 1.72 to 1.46 V, and the slices were resized (54, 37, 37 and 59 fingers) to hold the gain and the reach. The clamp's VGS rises about 2 % at ss and falls about 3 % at ff. The vdd-referred offsets had moved 5 % the other way at those corners and held the gain flat, so the gain at the preset now spreads from 209 MHz/V at ss to 262 MHz/V at ff. The vco bench prints pushing_mhz_per_v for the band that holds 4.8 GHz at 0.85 V, from runs with every supply of the bench at vdd plus and minus 30 mV. It reads -241 MHz/V at tt, -372 at ss and -135 at ff. The same measurement on the previous cells, in a design run outside sign-off, gave -678 MHz/V at tt. What remains comes from the tail current and the swing, which follow vdd because the tail runs near triode, and from the pairs' capacitance.

The first runs of this ladder stopped on an overflow inside the kit's varactor model during gmin stepping at ss with a 1.74 V supply. Starting values (.nodeset) for the ladder and the bias removed it in 360 trial operating points over the corners and crossings.
