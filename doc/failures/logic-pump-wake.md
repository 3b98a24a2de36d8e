The pump's current sources take 10 to 16 ns to come up after cp_en rises, so the first one or two up
pulses after release moved vctrl by a few mV instead of the pump's full charge, at tt and ss in the
loop bench's settling run (model_agrees traced most of the settling run's remaining difference to
this). The logic was changed to raise cp_en four logic cycles (53 ns) before preset falls.

That broke the preset. pll_core turns the pump off only through cp_en: preset holds the filter at its
divider but does not gate up and dn, and during preset the PFD sees div edges and no reference, so dn
stayed high and the running pump pulled vctrl 125 mV off the preset tap at ss_125C_1v71 (row
loop_preset_hold 124.7 mV, loop_release 83.1 mV; `signoff sim signoff/howvane.toml loop --corner
ss_125C_1v71`, schematic). The change was taken back, and the logic raised cp_en with the release
again.

preset now holds the PFD in reset. A PMOS in series with the pull-ups of its reset NAND and a
minimum NMOS on both_b keep reset high while preset is high, so up and dn stay low whatever reaches
ref_in and div, and the pump's sources can run into its dump switches. The sequencer again raises
cp_en four logic cycles before every release, including the releases after a retry. We chose the
PFD over the pump because it takes two devices in a path that sets neither the overlap of up and dn
nor the pulses' charge, where the pump would have needed a gate in each of its four switch drivers.

With the fix, the first up pulse after release pumps in full. In the settling run the pulse that
begins with the first reference edge moves vctrl by 167 mV at tt and 131 mV at ss_125C_1v71 (read
from 0.3 ns before that edge to 3 ns after it), against 0.6 and 1.4 mV with cp_en raised at the
release, where the second pulse moved 9 and -43 mV and the third (tt) or fourth (ss) was the first
to pump in full. The offset now
falls from the first cycle on. loop_preset_hold is 0.006 mV at tt and 0.011 mV at ss (0.69 and 1.16
mV before), and the settling run's difference to the model fell from 12.3 and 15.5 % (the
phase-domain model notes, Comparison with the loop runs) to 4.4 and 3.5 % (`signoff sim
signoff/howvane.toml loop --corner tt_27C_1v80` and `--corner ss_125C_1v71`, schematic). The pulses
with cp_en at the release come from the same settling run with the PFD as it was.
