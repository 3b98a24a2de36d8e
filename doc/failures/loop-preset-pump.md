vctrl is not at 0.85 V when the loop bench releases preset. pll_core has one en, which enables the pump as well as the bias and the VCO, so the PFD drives the pump while preset is high. The preset divider reaches vctrl through about 7 k (its 5.6 k Thevenin resistance and the 1.3 k transmission gate), so up or dn pulses of a nanosecond or two each cycle move vctrl by hundreds of millivolts. At tt vctrl was near 0.6 V at release in the settling run and 1.07 V in the transistor run, which then peaked at 1.34 V.

The loop still locks from there, but the release state depends on the phase of the reference during preset, and the transistor run goes past the top of the control-voltage window (1.30 V). The fix is a pump enable of its own that stays low while preset is high, as the sequencer's cp_en does. It needs a separate port on pll_core (cp_en), which this milestone's hierarchy does not have, so it is not applied yet.
