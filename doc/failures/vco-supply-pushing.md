The varactor offsets came from a resistor ladder between vdd and vss, so every offset moved with the supply, and with it the frequency by 100 to 150 MHz per volt. That pushing would dominate the jitter from supply ripple.

The offsets are now taps of a resistor ladder across a low-Vt NMOS clamp whose gate is the lowest tap, fed with 50 uA from the bias current. The taps are a resistor ratio of the clamp's VGS, so they follow neither the supply nor, at this current density, the temperature. Because the PMOS feed needs headroom at 1.71 V, the top tap came down from 1.72 to 1.46 V, and the slices were resized (54, 37, 37 and 59 fingers) to hold the gain and the reach. The clamp's VGS rises about 2 % at ss and falls about 3 % at ff. The vdd-referred offsets had moved 5 % the other way at those corners and held the gain flat, so the gain at the preset now spreads from 209 MHz/V at ss to 262 MHz/V at ff. The vco bench prints pushing_mhz_per_v for the band that holds 4.8 GHz at 0.85 V, from runs with every supply of the bench at vdd plus and minus 30 mV. It reads -241 MHz/V at tt, -372 at ss and -135 at ff. The same measurement on the previous cells, in a design run outside sign-off, gave -678 MHz/V at tt. What remains comes from the tail current and the swing, which follow vdd because the tail runs near triode, and from the pairs' capacitance.

The first runs of this ladder stopped on an overflow inside the kit's varactor model during gmin stepping at ss with a 1.74 V supply. Starting values (.nodeset) for the ladder and the bias removed it in 360 trial operating points over the corners and crossings.

With 66 tail units the vco bench reads -170, -299 and -205 MHz/V at tt, ss and ff (band 4 at 0.85 V, from the settled start, 3 to 6 ns), and -188 and -220 MHz/V at the slow and cold and the fast and hot crossings. To find the cause we ran the bench's two pushing decks at ss by hand, with its start lines. Moving only the core's supply by 30 mV either way, with the bias, the buffers and the band bits held at 1.71 V, gave -460 MHz/V. The tail current rose by 5.7 mA/V and the swing by 0.9 V/V, while the tail gate moved by only 40 mV/V. With the tail replaced by an ideal 5.7 mA source the same runs gave -86 MHz/V at a constant swing. The tail's reference hardly moves with vdd. The cause is the tail's drain, which sits at 0.2 to 0.3 V in oscillation, near triode, and rises with the tank's common mode as vdd rises. Moving every supply took back about 160 MHz/V, so the rest of the bench partly compensates.

The first fix tried was a replica mirror. The diode's drain was held at the tail's voltage by a diode-connected NMOS from the tail node and a cascode at the same current density. The core then drew 9.5 to 9.9 mA at tt instead of 6 mA. A diode fed from a current source follows the troughs of the tail's 2f0 ripple, so a 2 k and 0.5 pF filter was put between the tail and the sensing diode, and the current stayed at 9.8 to 10.4 mA (tt at -40 C). The tail's drain sat at 70 to 85 mV and the replica's at 50 mV. Deep in triode the mirror ratio follows the drain voltages, so 30 mV of error gave 1.6 times the current. The replica was dropped.

The second fix halves the tail's current density. The diode has six units of 4 um and the tail 1584 um, still 66 to 1, so the tail needs less overdrive and sits nearer saturation. The tail gate's capacitance doubles with it, so the filter resistor went from 5 to 2.5 k to keep the 8 MHz pole and the start drift that the vco bench's start state is set for. With the 5 k resistor the bench had read -139, -255 and -247 MHz/V at tt, ss and ff. The vco bench reads (same bands, supplies and windows as above):

| pushing (MHz/V) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss, -40 C | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| 66 units at 8 uA/um | -170 | -299 | -205 | -188 | -220 |
| 66 units at 4 uA/um | -143 | -263 | -232 | -147 | -201 |

At ss the same two pushing runs, carried on to 40 ns, read -302 and -306 MHz/V from 15 to 20 ns and 35 to 40 ns for the 8 uA/um tail, and -265 and -265 MHz/V for the 4 uA/um tail, so the gain holds after the tank settles. The core current still follows vdd by 3.8 and 3.5 mA/V there, so the gain does not come from a steadier current. We have not found which part of the tail's change gives it. At ff the pushing rises by 13 %, while the core current's slope falls from 5.1 to 4.3 mA/V.

The worst corner (ss) improves by 12 %. If the ripple jitter scales with the pushing, the 166 ps at ss would come to about 146 ps. Most of the pushing stays. A constant tail current gave -86 MHz/V at ss, so a tail that is a true current source would need more headroom than the pairs leave at 1.71 V, or a regulated core supply.

The 4 uA/um tail was not kept, since it moved the bands and with them the loop's bandwidth at ff
(doc/failures/vco-bank-shift.md). The release has the 62-unit tail at 8 uA/um.

The third attempt started from what a tail that holds its current would leave. We replaced xtail by ideal sources in the vco bench's own pushing runs (band 3 at 0.85 V, every supply at vdd plus and minus 30 mV, the bench's start state and its 3 to 6 ns window):

| pushing (MHz/V) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| release, 62-unit mirror tail (vco bench) | -157 | -249 | -208 |
| constant 5.7 mA tail | +47 | +11 | +47 |
| tail of 220 times iref | -67 | -84 | -82 |
| low-Vt NMOS pair, mirror tail | | -222 | |

With a constant tail the rest of the bench more than cancels what the core keeps, so the tail current carries all of the pushing. A tail that follows iref keeps a third to two fifths of it, because iref itself follows the supply. In the operating point at ss it rises from 25.47 to 25.85 uA between 1.68 and 1.74 V (25 %/V), and the ideal tail then moves 1.4 to 1.7 mA/V. The likely cause is the output conductance of the bias cell's constant-gm core, which has no cascodes, but that cell was not run on its own. A low-Vt NMOS pair (nfet_01v8_lvt at the same size) gained only 11 % and moved the band 16 MHz down. In oscillation the tank's low side, not the pair's threshold, sets how far down the tail's drain goes.

The circuit tried holds the tail current by feedback. A 10 ohm poly resistor (res_generic_po) under the tail senses its current, and a reference resistor of the same poly, about 37 times larger, carries copies of iref. A common-gate amplifier compares the two. Its diode-connected NMOS has its source on the sense node, and a second NMOS with its source on the reference drives the tail gate, each fed with 100 uA from PMOS copies of iref. The inputs sit at 40 to 70 mV, where a differential pair would not work, and the resistor ratio holds over the corners. The tail became 300 um at L = 0.15 um, since it runs in triode and the loop sets its current. The amplifier and the reference draw 0.25 mA, 0.15 mA more than the mirror they replace.

Read from the settled tank, in plain runs of the band deck at vdd plus and minus 30 mV read from 45 to 50 ns after the start (the same for both cells, so the release's slow nodes are not quite settled either), the loop lowered the pushing at every corner:

| settled pushing (MHz/V) | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| release | -170 | -277 | -156 |
| regulated tail | -96 | -161 | -129 |

The core current's slope fell from 5.3 to 2.7 mA/V at ss and from 4.1 to 1.2 mA/V at ff. Most of what remains is the reference, which rose 2.1 to 2.2 % for the 60 mV at every corner. At ss, iref gives 1.5 % of that and the output conductance of the PMOS copies the rest. Cascoded copies, tried once at ss, had only 0.24 V across them there and left the reference moving 2.9 %.

The regulated tail was not kept, for these reasons:

- The loop settles 25 to 30 ns after the tank starts. The benches start from an operating point with both tank sides held at vdd/2, where the tail sits near 0.1 V and the loop drives its gate to about 1.34 V, against 0.90 to 0.92 V in oscillation at ss. Near that point the tail is deep in triode and the core takes the current that its voltage allows, so the gate moves the current by only 1.4 to 4 mS, against about 25 mS near the settled point, and the loop is slow to leave it. A 120 um tail with 40 % of the gate capacitance was still 4 % off its current 20 ns after the start. The vco bench reads the tank from 3 to 6 ns, so it reads the loop before it settles. On a copy of the tree, `signoff sim signoff/howvane.toml vco --corner ss_125C_1v71 -j 1 --samples 0` gave a core current of 7.07 mA, band 4 at the preset, pushing of -455 MHz/V (-663 MHz/V at the slow and cold crossing) and 56.9 MHz of reach above the preset, which misses its row. The band trials of calibration also read a 6 ns plain start.
- Settled, the tail still follows iref, so the pushing falls to 58 % of the release's at ss but only to 83 % at ff.
- The amplifier's white noise, counted by hand, is about 7 nV/sqrt(Hz) at its inputs, or 0.6 nA/sqrt(Hz) in the tail current at ss within the loop's bandwidth. The release's tail takes about 0.35 nA/sqrt(Hz) from its mirror and its 5 k filter resistor through its 33 mS in oscillation (the tail gate moved by 10 mV either way at ss). At ss the frequency moves -67 MHz/mA with the tail current, so this noise reaches the phase directly. Whether the model bench's tank noise decks, which hold the tank at points of its cycle, carry this path has not been checked, and no run has counted it.

The next attempt needs a reference that does not follow vdd (cascodes in the bias cell's constant-gm core, which changes every block's reference), a tail loop that settles within 3 ns of the start or benches that start it at its oscillating point, and a count of its noise. With the ideal sources above such a tail leaves -67 to -84 MHz/V with iref as it is, and +11 to +47 MHz/V with a fixed reference. The release keeps the 62-unit mirror tail.
