# VCO and output buffer

The oscillator is a complementary cross-coupled LC core (`analog/vco_core.spice`) across a 0.93 nH
differential coil (`analog/coil_vco.spice`). Both pairs are 2L devices at L = 0.3 um, the PMOS pair
350 um wide and the NMOS pair 150 um, on an NMOS tail mirrored 70 times from a 100 uA copy of iref.
The tank is tuned by a 3-bit binary MIM bank with NMOS switches and by four MOS varactor slices that
are AC coupled through MIM capacitors and biased from a resistor ladder at 0.67, 1.05, 1.41 and
1.72 V. The varactor wells sit on vctrl. The CML buffer (`analog/cml_buf.spice`) takes the tank
through coupling capacitors and drives the 100 fF serializer load in two stages.

## Ports

| cell | port | direction | function |
|---|---|---|---|
| vco_core | vdd, vss | supply | 1.8 V supply and ground |
| vco_core | en | in | high runs the core; low turns the tail off |
| vco_core | vctrl | in | control voltage, 0.40 to 1.30 V; the frequency rises with it |
| vco_core | band0, band1, band2 | in | band code, LSB first; the frequency rises with the code |
| vco_core | iref | in | 25 uA sunk by the bias cell (iref0) from a diode-connected PMOS |
| vco_core | outp, outn | out | the tank, at least 1.2 V differential peak |
| coil_vco | a, b | | the coil ends; its substrate is the global node 0 |
| cml_buf | vdd, vss | supply | 1.8 V supply and ground |
| cml_buf | inp, inn | in | from the tank, AC coupled inside |
| cml_buf | iref | in | 25 uA sunk by the bias cell (iref2) |
| cml_buf | outp, outn | out | 0.4 V differential peak-to-peak or more into 100 fF per side |

## Design notes

- The kit's pfet_01v8 has a threshold of 0.94 V at L = 0.3 um, and the NMOS one of 0.65 V. At
  1.71 V the pairs leave the tail about 0.13 V, so the tail runs near triode and the current is set
  by the pairs as much as by the mirror. The tail ratio was chosen for the swing at ss.
- The wide pairs carry most of the tank capacitance, and their capacitance changes with the swing.
  The frequency therefore moves with the tail current: a 10 % change of iref moves it by about
  9 MHz at tt (band 4, 0.85 V), so bias and supply noise reach the phase noise by this path too.
- A high band bit opens its switch. Open switch nodes are pulled to vdd through 22 k, so the tank
  swing cannot forward-bias the switch junctions. Each switch is 0.4 um wide per fF of its
  capacitor, which keeps the bank's Q near 26 at ss.
- Varactor fingers are 2 x 0.18 um, because longer fingers of the kit's varactor have a Q of 1 to
  2 where they accumulate. The outer slices are larger than the inner ones, which flattens the gain
  and keeps the reach when the varactor threshold moves by 0.11 V at ss and ff.
- The offset ladder draws 28 uA and stays on while en is low. Switched with en, it settled with a
  70 ns time constant through the bias resistors and coupling capacitors.
- After en rises at tt the core oscillates within 40 ns. 100 ns after en its frequency is still
  9 MHz above the value it reaches at 170 ns, as the tail gate and the varactor bias settle.
- The CML input is biased at 1.12 V from its own divider, so its first tail keeps 0.45 V or more
  whatever the tank common mode does over the corners.

## Results

The vco bench runs every band at 0.40, 0.85 and 1.30 V with the bias cell, the coil, the VCO
buffer (its inj output loaded by 30 fF for the ILFD tail gate), the CML buffer into 100 fF per side,
a 9.3 k source resistance and 1 pF on vctrl. Each run is started by a 10 mV kick and measured from
3 to 6 ns. The gain is taken from 0.75 and 0.95 V in the band nearest 4.8 GHz at 0.85 V. The
figures below are from `signoff sim signoff/howvane.toml vco --corner CORNER`, on the schematics.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | row |
|---|---|---|---|---|
| f_low_ghz | 4.428 | 4.417 | 4.413 | at most 4.68 |
| f_high_ghz | 5.131 | 5.171 | 5.029 | at least 4.92 |
| overlap_min_pct | 60.4 | 49.8 | 65.5 | at least 25 |
| swing_min_v | 1.560 | 1.335 | 1.727 | at least 1.2 (project row vco_swing) |
| reach_below_min_mhz | 72.7 | 73.9 | 66.0 | at least 60 (project row vco_reach_below) |
| reach_above_min_mhz | 84.6 | 67.5 | 89.0 | at least 60 (project row vco_reach_above) |
| kvco_mhz_per_v | 221 | 214 | 210 | |
| band_preset | 4 | 4 | 5 | |
| core_ma | 5.77 | 5.42 | 6.11 | |
| CPU time (s) | 163 | 135 | 188 | |

A 30 ns run at tt (band 4, 0.85 V) drifts by a further 2 to 3 MHz after the measuring window, as
the varactor bias nodes settle.

With the tank loaded as in the bench at band 4 and 0.85 V, the CML buffer gives 0.55, 0.66 and
0.46 V differential peak-to-peak at tt, ss and ff, with a duty cycle within 0.2 % of 50 %, and
draws 3.0 mA from a 25 uA reference.

![Tuning curves at tt_27C_1v80](plots/tuning_curves.png)
