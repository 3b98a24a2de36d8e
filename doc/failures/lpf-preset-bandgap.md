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

The divider stays. A reference that holds 0.85 V under mismatch needs a trim or an amplifier and mirrors
many times larger, and the band plan needs the gain at ss that the plan assumes; both stand in
signoff/pending under loop_release.
