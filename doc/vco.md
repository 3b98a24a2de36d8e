# VCO, output buffer and bias

The oscillator is a complementary cross-coupled LC core (`analog/vco_core.spice`) across a 0.93 nH
differential coil (`analog/coil_vco.spice`). The PMOS pair is the kit's low-Vt device at L = 0.35 um
and 250 um wide, the NMOS pair a regular device at L = 0.3 um and 150 um wide, on an NMOS tail
mirrored 60 times from a 100 uA copy of iref. The tank is tuned by a 3-bit binary MIM bank with NMOS
switches and by four MOS varactor slices that are AC coupled through MIM capacitors and biased from
offsets at 0.67, 1.12, 1.33 and 1.46 V. The varactor wells sit on vctrl. The CML buffer
(`analog/cml_buf.spice`) takes the tank through coupling capacitors and drives the 100 fF serializer
load in two stages. The VCO buffer (`analog/vco_buf.spice`) drives the ILFD tail gate from one tank
side and an equal dummy load from the other. The constant-gm bias (`analog/bias.spice`) sinks the
25 uA references and the pump reference.

## Ports

| cell | port | direction | function |
|---|---|---|---|
| vco_core | vdd, vss | supply | 1.8 V supply and ground |
| vco_core | en | in | high runs the core; low turns the tail off |
| vco_core | vctrl | in | control voltage, 0.40 to 1.30 V; the frequency rises with it |
| vco_core | band0, band1, band2 | in | band code, LSB first; the frequency rises with the code; each high bit draws 22 uA |
| vco_core | iref | in | 25 uA sunk by the bias cell (iref0) from a diode-connected PMOS |
| vco_core | outp, outn | out | the tank, at least 1.2 V differential peak |
| coil_vco | a, b | | the coil ends; its substrate is the global node 0 |
| vco_buf | inp, inn | in | from the tank, AC coupled inside |
| vco_buf | iref | in | 25 uA sunk by the bias cell (iref1) |
| vco_buf | inj | out | 0.28 V of 4.8 GHz on the ILFD tail gate at tt, with its DC bias |
| cml_buf | vdd, vss | supply | 1.8 V supply and ground |
| cml_buf | inp, inn | in | from the tank, AC coupled inside |
| cml_buf | iref | in | 25 uA sunk by the bias cell (iref2) |
| cml_buf | outp, outn | out | 0.4 V differential peak-to-peak or more into 100 fF per side |
| bias | en | in | high runs the cell |
| bias | iref0 to iref5 | out | 25 uA sinks, each into a consumer's PMOS diode |
| bias | icp_ref | out | the pump reference, vdd/2 across 25 units of the filter resistor's type |

## Design notes

- At ss models and -40 C the regular pfet_01v8 has a threshold of 1.08 V at L = 0.3 um and the
  NMOS pair 0.73 V, so a regular pair could not start from 1.71 V. The low-Vt PMOS has 0.59 V there
  and 0.34 V at tt. Its threshold is from the kit's model, since the gm/ID tables hold no low-Vt
  device. The tail still runs near triode in oscillation, so the supply and the pairs set the current
  as much as the ratio does.
- The wide pairs carry most of the tank capacitance, and their capacitance changes with the swing,
  so the frequency moves with the tail current and the supply (see pushing below).
- A high band bit opens its switch. The open switch nodes are pulled through 20.9 k to half the
  band bit (two 40.8 k resistors from the bit to vss), so they sit near vdd/2 and the tank swing
  keeps them between the rails. A closed switch's gate is driven from a rail at 0.92 vdd, so the
  gate to body voltage with the tank's ripple stays below 1.89 V at ff. Each switch is 0.4 um wide
  per fF of its capacitor.
- The varactor offsets are taps of a resistor ladder across a low-Vt NMOS clamp (a VGS multiplier)
  fed with 50 uA mirrored from iref. They are a resistor ratio of the clamp's VGS, so they follow
  neither the supply nor the temperature. The clamp's VGS rises about 2 % at ss and falls about
  3 % at ff. The ladder's PMOS feed needs about 0.2 V, which keeps the top tap at 1.46 V.
- Varactor fingers are 2 x 0.18 um, because longer fingers of the kit's varactor have a Q of 1 to 2
  where they accumulate. The slices have 54, 37, 37 and 59 fingers, the outer ones larger, which
  flattens the gain over the window.
- The offsets stay up while en is low. Switched with en, they settled with a 70 ns time constant
  through the bias resistors and coupling capacitors, too slow for the band search.
- vco_core carries its wire loads from the floorplan note: 30 fF on each tank side, 1 fF on each
  varactor gate and 80 fF on vctrl for the varactor wells.
- The CML input is biased at 1.12 V from its own divider, so its first tail keeps 0.45 V or more
  whatever the tank common mode does over the corners.
- The bias cell's Rs is an n-diffusion resistor. Its resistance rises 0.14 %/K, which offsets most
  of the mobility's fall with temperature, so the references stay within about 17 % of 25 uA across
  the crossings. Each sink holds its current within 0.5 % from 0.45 V up at every corner and
  crossing (from 0.35 V at ss and -40 C), and the consumers' diodes hold the sink nodes at 0.45 V or
  more, so the sinks were never the cause of the low current at the slow and cold crossing.
- The VCO core and the bias carry starting values (.nodeset) for their operating points. Without
  them the operating point went through gmin stepping in every run, and at ss with a 1.74 V supply
  an iterate overflowed inside the kit's varactor model, which stopped the bench. With them, 360
  trial operating points of the vco bench over the corners and crossings at vdd and vdd plus and
  minus 30 mV showed no overflow.

## Results

The vco bench runs every band at 0.40, 0.85 and 1.30 V, one band and control voltage a run of
the deck `benches/decks/vco_band.sp`, whose band bits, vctrl and supply are .param lines. The deck
holds the bias cell, the coil, the VCO buffer (its inj output loaded by a copy of the ILFD tail
device and 10 fF of route), the CML buffer into 100 fF per side, a 9.3 k source resistance and
1 pF on vctrl. Each run is started by a 10 mV kick and measured from 3 to 6 ns, from a start state
described below. A frequency is
taken only where the tank holds its swing: the mean swing over the first and over the last quarter
of the cycles must each reach 0.3 V differential peak and differ by less than 5 %, otherwise the
bench stops with an error. The gain is taken from
0.75 and 0.95 V in the band nearest 4.8 GHz at 0.85 V, and the pushing from that band at 0.85 V
with every supply of the bench 30 mV below and above vdd. switch_stress_v is the largest voltage
between any two terminals of a band switch (drain, gate, source, body) over the window, in every
run.

A frequency read from the crossings of the 4 ps samples holds to about 5e-6. A control voltage or
supply one unit in the last place away (0.4 V reaches ngspice from a .param line as
0.39999999999999997 V) changes the time steps and moves a frequency by 10 to 25 kHz, which moved
kvco_mhz_per_v by 0.06 MHz/V and pushing_mhz_per_v by 0.4 MHz/V in `signoff sim
signoff/howvane.toml vco --corner tt_27C_1v80` (schematic).

The start leaves charge on vctrl behind R1, on the tail gate behind its 5 k filter and on the
varactor gates, and these settle back to their operating points over 50 to 150 ns. Read from 3 to
6 ns after a plain start, the tank ran 88 to 91 MHz below its settled frequency at tt and 145 to
148 MHz below at the slow and cold crossing (plain 250 ns runs of the band deck, settled figure from
240 to 250 ns). The bench therefore first makes one plain run in band 3 at 0.85 V, takes each slow
node's jump from its operating point there, and starts every measured run with those nodes at
their operating points less 1.45 times the jump (a second .ic line). Against the 250 ns runs this
held the 3 to 6 ns reading within 2 to 11 MHz of the settled tank over bands 0 to 3 and 0.4 to
0.95 V, at tt and at the slow and cold crossing. The pushing runs take their own start state at
their supply. On the chip the VCO runs for microseconds before the band search, so the settled
tank is the one that calibration and the loop see.

The figures below are from the schematics, in the runs `signoff sim signoff/howvane.toml vco -j 1
--samples 0 --corner CORNER` at the three corners. The same runs take the crossings that the vco rows
name, the slow and cold one (temp=-40 on ss_125C_1v71, 1.71 V) and the fast and hot one (temp=125
and vdd=1.71 on ff_n40C_1v89).

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss, -40 C | ff, 125 C, 1.71 V | row |
|---|---|---|---|---|---|---|
| f_low_ghz | 4.463 | 4.416 | 4.495 | 4.624 | 4.348 | at most 4.68 |
| f_high_ghz | 5.260 | 5.267 | 5.231 | 5.606 | 5.023 | at least 4.92 |
| overlap_min_pct | 49.8 | 36.0 | 59.3 | 36.7 | 60.9 | at least 25 |
| swing_min_v | 1.3605 | 1.1855 (missed) | 1.4379 | 1.2556 | 1.3208 | at least 1.2 (vco_swing) |
| reach_below_min_mhz | 70.7 | 69.3 | 69.4 | 76.6 | 66.7 | at least 60 (vco_reach_below) |
| reach_above_min_mhz | 77.7 | 62.4 | 92.5 | 72.5 | 89.1 | at least 60 (vco_reach_above) |
| switch_stress_v | 1.705 | 1.617 | 1.797 | 1.606 | 1.630 | at most 1.89 |
| kvco_mhz_per_v | 235 | 202 | 257 | 207 | 279 | |
| pushing_mhz_per_v | -156 | -250 | -208 | -179 | -186 | reported |
| band_preset | 3 | 3 | 3 | 1 | 6 | |
| core_ma | 5.76 | 5.66 | 5.67 | 4.70 | 6.31 | |
| CPU time (s) | 142 | 119 | 143 | 122 | 96 | |

Read from the settled tank, the first bank (91 fF steps, 60 tail units) reached down only to 4.760
GHz at the slow and cold crossing, and its swing at ss_125C_1v71 was 1.196 V. Both were hidden by
the early reading, which put f_low at 4.632 GHz there and the swing at 1.321 V. The band capacitors
are now 1.2 times larger, which brings the low end at the slow and cold crossing to 4.624 GHz with
the top at the fast and hot crossing still at 5.023 GHz, and the tail has 62 units. The smallest
swing, in band 0 at 0.40 V and ss, is 1.1855 V, 15 mV short of its row, and stands in
signoff/pending (doc/failures/vco-bank-shift.md). The figures in the table come from the VCO buffer
with 1.3 mA sinks and 0.33 pF of coupling. With the earlier buffer (0.65 mA, 0.17 pF) the
frequencies were the same within 3 MHz, the reaches within 0.6 MHz, the swings within 2 mV and the
gain and pushing within 2 MHz/V, and the smallest swing at ss was 1.185 V.

The gain at the preset spreads more than the plan's 2 pi x 220 MHz/V within 12 % (209 to
262 MHz/V over the three corners, against 210 to 221 MHz/V before). The offsets used to fall 5 % at
ss and rise 5 % at ff with vdd, which held the gain flat against the varactor's own shift there.
The clamp's VGS now moves 2 to 3 % the other way. The phase-domain model must take the gain that
the bench measures at each corner.

The pushing is what remains with the offsets off the supply. It comes from the tail current and the
swing, which follow vdd because the tail runs near triode. With an ideal constant tail in the same
runs the bench reads +11 to +47 MHz/V over the three corners, and with an ideal tail of 220 times
iref -67 to -84 MHz/V, because iref rises about 25 %/V with the supply at ss. A tail held by
feedback settled too slowly for the bench (doc/failures/vco-supply-pushing.md). In the slow and cold
crossing before this change the core drew 0.22 mA and did not start.

The CML buffer draws about 3.0 mA from its 25 uA reference. Its output swing and duty cycle have
not been measured again with this core, and no row reads them before the output path is built.

![Tuning curves at tt_27C_1v80](plots/tuning_curves.png)

## Bias

The bias bench (`benches/decks/bias.sp`) loads each sink of one enabled and one disabled bias cell
with a consumer's diode and icp_ref with the pump's mirror unit, starts a third cell from 0 V with
en rising at 10 ns, and measures a copy of R1 and the loop filter's preset from both rails. The
figures are from the schematics, in the runs `signoff sim signoff/howvane.toml bias --corner
CORNER`, with the same crossings.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss, -40 C | ff, 125 C, 1.71 V | row |
|---|---|---|---|---|---|---|
| iref_min_ua | 25.30 | 25.66 | 24.59 | 21.09 | 28.68 | |
| icp_ref_ua | 30.98 | 24.65 | 38.88 | 26.59 | 32.56 | |
| icp_r1_v | 2.881 | 2.741 | 3.023 | 2.729 | 2.742 | 2.739 to 3.027 (icp_r1) |
| bias_ua | 137.1 | 129.7 | 145.1 | 114.8 | 151.7 | |
| startup_ns | 32.6 | 37.1 | 28.9 | 38.8 | 31.8 | |

icp_r1 is the pump reference times ten times R1, and it scales with vdd by design, so at any 1.71 V
point its ideal value is 2.736 V, below the row's 2.739 V. It meets the row at ss_125C_1v71 by
0.2 % of offset and misses at the slow and cold crossing by 0.3 %. At 1.89 V the ideal value is
3.024 V against 3.027 V, so no fixed ratio holds the row at both supply ends with any margin.
