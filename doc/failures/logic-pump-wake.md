The pump's current sources take 10 to 16 ns to come up after cp_en rises, so the first one or two up
pulses after release moved vctrl by a few mV instead of the pump's full charge, at tt and ss in the
loop bench's settling run (model_agrees traced most of the settling run's remaining difference to
this). The logic was changed to raise cp_en four logic cycles (53 ns) before preset falls.

That broke the preset. pll_core turns the pump off only through cp_en: preset holds the filter at its
divider but does not gate up and dn, and during preset the PFD sees div edges and no reference, so dn
stayed high and the running pump pulled vctrl 125 mV off the preset tap at ss_125C_1v71 (row
loop_preset_hold 124.7 mV, loop_release 83.1 mV; `signoff sim signoff/howvane.toml loop --corner
ss_125C_1v71`, schematic). The change was taken back, and the logic raises cp_en with the release
again.

Waking the pump early needs the PFD held in reset, or the pump's switches held open, while preset is
high. That changes the PFD's or the pump's ports and stands in signoff/pending (pump-wake).
