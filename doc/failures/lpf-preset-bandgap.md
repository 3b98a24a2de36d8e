vctrl at release missed the loop_release row at the supply's ends: 40.5 mV from 0.85 V at ss_125C_1v71
and 42.0 mV at ff_n40C_1v89, against 20 mV, while it stood within about 1 mV of the preset tap (row
loop_preset_hold). The tap comes from a resistor divider across vdd, so it is 0.808 V at 1.71 V and 0.892 V
at 1.89 V.

A second attempt replaced the divider with a current-mode bandgap (1 : 24 vertical PNPs, the amplifier
sensing taps at three quarters of each R2 for headroom with ss models at -40 C) and a buffer, run from a
PMOS header that preset opens, so nothing draws current in lock. With a start-up kick into the amplifier's
output behind 1 pF (without the capacitor the kick relaxed over and over at ff models and -40 C), it
started at every corner and put the preset within 2.6 mV of 0.85 V at the three corners and both
crossings, settling within 534 ns (schematic, a preset bench outside the configuration). It was not kept,
for two reasons:

- In 20 fixed-seed mismatch samples at tt_27C_1v80 the preset spread from 0.772 to 0.959 V, a sigma of
  51 mV, mostly the amplifier's offset, which reaches the output about seven times over. That is a
  150 mV three-sigma spread against the divider's 42 mV supply error. The divider's ratio rests on two
  resistors of one kind, 24.1 and 21.25 um long; its own spread under mismatch has not been run.
- At ss_125C_1v71 the 0.85 V preset made calibration land in band 2, 41 MHz below 4.8 GHz, where the loop
  locks at 1.109 V with Kvco 184 MHz/V. That is 0.26 V from the preset, past the 0.25 V that the plan
  allows and past the 0.6 to 1.1 V span of the loop bench's oscillator fit, so the loop bench stopped.
  With the divider's 0.808 V the same corner locks at 0.655 V. The landing follows from the VCO's low
  gain at ss (signoff/pending, vco-gain-spread) rather than from the reference.

After the second attempt the divider stayed. A reference that holds 0.85 V under mismatch needed a trim
or an amplifier and mirrors many times larger.

## Attempt 3

A third attempt put a larger bandgap reference and a unity-gain buffer inside lpf in place of the
divider, again run from a PMOS header that preset opens. It meets its own targets at every corner and
under mismatch, and it is kept. Its first landing stopped the model and loop benches at ss_125C_1v71,
which the band search mends (see the landing below).

The changes against attempt 2 are aimed at the mismatch spread:

- Q2 is forty units against Q1 (delta VBE 95 mV at 27 C), and the core amplifier senses the emitters
  themselves rather than taps, so its offset reaches the output about four times instead of seven.
- The core amplifier's input pair is low-threshold NMOS of 640 um2 a side (0.3 mV offset sigma). The low
  threshold keeps its tail saturated with the emitters at 0.53 V at 125 C.
- The three core mirrors are low-threshold PMOS with 0.2 V of resistor degeneration. R1, R0 and R3 are
  11, 2 and 7.5 units of one 54.6 um resistor, so the output rests on unit counts.
- The buffer's input pair is 320 um2 of standard NMOS and its mirrors are standard PMOS.

Start-up needed two fixes. While the reference is below about 0.5 V, a replica of two mirror units holds
the mirror gate, which carries the core past the state where both PNPs are off and the amplifier's inputs
sit below its common-mode range. The gate's 5 pF compensation capacitor goes to vss, so the gate starts
near its working level when the header opens. With it to the supply the gate started at vdd and slewed
for 0.5 us. The core loop has 50 to 64 degrees of phase margin over the corners, helped by 2 pF across
the degeneration of the mirror on the PTAT side.

The figures come from benches/decks/preset_ref.sp run with ngspice on the kit's models. Settling is the
time from preset rising until both filter nodes, started at 0 V and at vdd, stay within 10 mV.

| case | preset (V) | current, preset high (uA) | current, preset low (nA) | settling (ns) |
|---|---|---|---|---|
| tt_27C_1v80 | 0.8550 | 189 | 0.01 | 624 |
| ss_125C_1v71 | 0.8533 | 155 | 0.22 | 938 |
| ff_n40C_1v89 | 0.8513 | 232 | 0.01 | 417 |
| ss models, -40 C, 1.71 V | 0.8509 | 155 | 0.01 | 948 |
| ff models, 125 C, 1.71 V | 0.8550 | 200 | 0.27 | 714 |

The bias bench with this lpf read the same figures within 1 mV and 3 ns at ss models and both of its
temperatures (0.8501 V and 938 ns at -40 C, 0.8534 V and 935 ns at 125 C and 1.71 V). The preset stays
within 5.0 mV of 0.85 V at the corners and crossings. Over 20 fixed-seed mismatch samples at tt_27C_1v80
it spreads from 0.8503 to 0.8646 V, a mean of 0.8567 V and a sigma of 3.8 mV
(11.4 mV at three sigma). Most of the spread is the match of the output mirror to the PTAT-side mirror
(0.25 % sigma, about 2 mV at the output), then the offsets of the core amplifier and the buffer (0.4 and
0.6 mV sigma). The divider on the same deck and seeds spreads with a sigma of 3.5 mV, so the two match
under mismatch and only the reference holds the supply's ends.

It costs 155 to 232 uA while preset is high against the divider's 64 to 100 uA, and under 1 nA in lock.
Settling at ss is 0.94 to 0.95 us. The divider on the same deck takes 0.92 us at ss_125C_1v71 and 1.21 us
with ss models at -40 C. At ss the C1 switch's PMOS is nearly off at 0.85 V, so its NMOS had to be four
times wider (48 um), and the core's last few millivolts settle slowly.

### Landing at ss

With this reference the model bench at ss_125C_1v71 read a preset of 0.8536 V, and calibration chose
trim 2 and band 3. Band 3 runs at 4.748 GHz at 0.85 V with 182.7 MHz/V, so it reaches 4.8 GHz only near
1.14 V by a straight line, past the 0.6 to 1.1 V span of the oscillator fit, and the bench stopped
("band 3 does not reach 4.8 GHz between 0.60 and 1.10 V").

The same bench with the divider read 0.8084 V and chose band 4, fitted at 4.845 GHz at 0.85 V with
191.1 MHz/V, which puts the lock near 0.61 V. The band windows explain the difference. Band 4 counts 257
at the divider's 0.812 V and 258 at the reference's 0.857 V, and 258 sends the search down to band 3
(253). The count boundary lies between 4.838 and 4.846 GHz for band 4, so at ss the band turns on a few
tens of millivolts of preset. Bands 3 and 4 are 97 MHz apart there, and at 183 to 191 MHz/V half of
that is 0.25 to 0.27 V, so the farther of the two locks more than 0.25 V from the preset, and the count
boundary decides which one is taken.

Those band windows were read from a plain start, which reads the tank low, and calibration.py kept the
nearer band by the middles of the counts, where the logic compares whole counts. With the windows started
from the settled tank and the band kept by whole counts, as the sequencer does, calibration at ss keeps
band 4 with the reference in place and the loop locks at 0.653 V, 0.20 V below the preset
(`signoff sim signoff/howvane.toml loop model`, schematic). The preset bench (benches/decks/preset_ref.sp)
keeps the preset, its mismatch and its settling as rows of the project's own. Note that at ss the band
still turns on a few counts, so a VCO gain nearer the plan's 220 MHz/V there would give more margin.
