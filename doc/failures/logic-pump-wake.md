The first up pulses after a release pumped almost nothing. In the transistor loop at tt and ss (schematic blocks) the first two moved vctrl by a few millivolts instead of the full pump charge, and only the third pumped in full (the phase-domain model notes, Comparison with the loop runs).

The sequencer raised cp_en on the same logic edge as it lowered preset, and the pump's current sources take 10 to 16 ns to come up after cp_en rises. The first pulses came before the pump was awake.

pll_core gates the pump's switches with preset, so the pump can be woken early at no cost. The sequencer now raises cp_en as soon as it decides to release and lowers preset PUMP_LEAD = 4 logic cycles (53 ns) later, at every release. cp_en still falls on the edge where preset rises. Every case of the logic bench now checks that order, and `signoff sim signoff/howvane.toml logic --corner tt_27C_1v80` passes with 0 failures. A release on the same edge, planted in a copy, fails 102 checks. The transistor loop was not rerun with the new order.
