vctrl was not at 0.85 V when the loop bench released preset. pll_core had one en, which enabled the pump as well as the bias and the VCO, so the PFD drove the pump while preset was high. The preset divider reaches vctrl through about 7 k (its 5.6 k Thevenin resistance and the 1.3 k transmission gate), so up or dn pulses of a nanosecond or two each cycle moved vctrl by hundreds of millivolts. At tt vctrl was near 0.6 V at release in the settling run and 0.98 V in the transistor run, which then rose to 1.32 V. At ss the preset left it near 1.2 V, and the transistor run went to 1.5 V.

pll_core now takes the logic's bias_en, vco_en and cp_en apart. The loop bench holds cp_en low while preset is high and raises it as preset falls, as the sequencer does, and prints vctrl at release as release_error_mv, its distance from 0.85 V. At tt it is 0.6 mV. At ss_125C_1v71 it is 40.5 mV, while vctrl stands 1.1 mV from the divider's own tap, so the pump holds off as it should, and the divider itself sits 42 mV from 0.85 V because its tap is a fixed share of vdd (0.808 V at 1.71 V, and 0.892 V at 1.89 V, where release_error_mv is 42.0 mV). Holding 0.85 V there needs a reference that does not follow the supply, which the design does not have, so that part stays open.
