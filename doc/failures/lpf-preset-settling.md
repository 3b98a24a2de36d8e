The preset misses its 100 ns settling target. vctrl reaches 10 mV of the divider voltage in 0.74 us at tt, 0.97 us at ss_125C_1v71 and 0.56 us at ff_n40C_1v89 (preset_ns of the bias bench, from 0 V and from vdd). Both filter nodes are preset, so the divider must charge C1 (25.7 pF) through its Thevenin resistance of about 5.6 k. That resistance follows from keeping the divider current at 80 uA at tt and 100 uA at ff_n40C_1v89.

Settling in about 100 ns needs a Thevenin resistance near 0.7 k. A trial with the divider scaled down eightfold and the C1 switch widened fourfold settled in 110 ns while drawing 0.58 mA.

We kept the 80 uA divider. The sequencer raises preset at reset, and the first step that reads the VCO at the preset voltage is the band search, which starts after bias start-up and the trim search (about 1.54 us). The 0.97 us worst case fits inside that, so the sequencer must hold preset from reset and must not shorten those steps below 1 us in all. The loop bench starts its filter nodes at the preset voltage by initial condition and does not depend on this time.
