The preset misses its 100 ns settling target. vctrl reaches 10 mV of the divider voltage in 0.74 us at tt, 0.97 us at ss_125C_1v71 and 0.56 us at ff_n40C_1v89 (preset_ns of the bias bench, from 0 V and from vdd). Both filter nodes are preset, so the divider must charge C1 (25.7 pF) through its Thevenin resistance of about 5.6 k. That resistance follows from keeping the divider current at 80 uA at tt and 100 uA at ff_n40C_1v89.

Settling in about 100 ns needs a Thevenin resistance near 0.7 k. A trial with the divider scaled down eightfold and the C1 switch widened fourfold settled in 110 ns while drawing 0.58 mA.

We kept the 80 uA divider. The sequencer raises preset at reset, and the first step that reads the VCO at the preset voltage is the band search, which starts after bias start-up and the trim search (about 1.54 us). The 0.97 us worst case fits inside that, so the sequencer must hold preset from reset and must not shorten those steps below 1 us in all. The loop bench starts its filter nodes at the preset voltage by initial condition and does not depend on this time.

The crossings were not in those figures. On benches/decks/preset_ref.sp, which starts both filter nodes at 0 V and at vdd and uses the same 10 mV band, the divider takes 0.92 us at ss_125C_1v71, 1.21 us with ss models at -40 C and 1.71 V, and 0.56 us with ff models at 125 C and 1.71 V. The slow and cold crossing still fits inside the 1.54 us from reset, but from the rails it takes longer than the 1.07 us that the sequencer waits after it raises preset again. A retry starts from wherever the loop left vctrl, usually nearer 0.85 V, and that case has not been run.
