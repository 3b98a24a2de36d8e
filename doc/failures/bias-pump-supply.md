The pump reference forced half of the bias cell's own supply across Rref, 25 units of R1's resistor,
so Icp x R1 was 1.6 times vdd by construction: 2.736 V at 1.71 V and 3.024 V at 1.89 V, against the
icp_r1 window of 2.739 to 3.027 V. The supply took the whole of the 5 % window and left nothing for
the pump itself. The row held at the three corners (2.958, 2.835 and 3.006 V at tt, ss and ff in the
datasheet's run A), but at the fast and hot crossing (ff models, 125 C, 1.71 V) the pfdcp bench read
2.691 V.

The pump adds a spread of its own. The charge slope between +-100 ps that icp_ua measures is not ten
times the DC reference, and the ratio of the two moves with the corner. From run A and the bias
bench it was 1.027 at tt, 1.034 at ss, 0.994 at ff, 1.082 at the slow and cold crossing (ss models,
-40 C, 1.71 V) and 0.981 at the fast and hot one. That is 10 % from end to end, against a window of
10.5 %, so even a perfect reference leaves both crossings close to the limits.

## Change

The pump reference now comes from a bandgap of the bias cell's own. It is a copy of the core, the
amplifier and the start-up of the loop filter's preset reference, without the buffer, behind a
header that en opens. It holds 0.851 to 0.858 V over the corners and crossings. The OTA holds the
top of Rref at that voltage, with Rref returned to vss, and drives a 2 um long PMOS into it. A
second PMOS on the same gate feeds the cascoded NMOS diode that icp_ref copies. The divider across
vdd and its switch are gone, and the RF sinks are untouched.

Rref was first 24 and a third units (three units in parallel for the third), for 2.80 V in DC. The
pfdcp bench then read 3.022 V at the slow and cold crossing, 0.15 % inside the limit and within the
bench's own run-to-run spread, and 2.772 V at the fast and hot one. With 24 and a half units (two in
parallel) the two crossings have 0.5 and 0.9 % of margin.

## Results

icp_r1_v of the pfdcp bench (`signoff sim signoff/howvane.toml pfdcp`, schematic), and the DC
figure, ten times the reference sunk from the pump's diode times R1 (an operating point of the bias
cell alone, the same figure as icp_r1_v of the bias bench).

| case | DC before (V) | pfdcp before (V) | DC after (V) | pfdcp, 24 1/3 units (V) | pfdcp after (V) | after / DC |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 2.881 | 2.958 | 2.794 | 2.893 | 2.876 | 1.029 |
| ss_125C_1v71 | 2.741 | 2.835 | 2.792 | 2.904 | 2.882 | 1.032 |
| ff_n40C_1v89 | 3.023 | 3.006 | 2.779 | 2.793 | 2.771 | 0.997 |
| ss models, -40 C, 1.71 V | 2.729 | 2.954 | 2.776 | 3.022 | 2.999 | 1.080 |
| ff models, 125 C, 1.71 V | 2.742 | 2.691 | 2.802 | 2.772 | 2.753 | 0.983 |

The DC figure now spreads 0.9 % over the five cases, against 10.8 % before. The pfdcp figure spreads
9 %, all of it the pump's own ratio, which has hardly moved. With tt models at 27 C and 1.71 V the
pfdcp bench read 2.903 V, so the supply still moves that ratio by about 1 %.

The static phase error and the spur barely moved (8.2, 5.6 and 10.4 ps of spe_max_ps at tt, ss and
ff, 3.9 and 7.9 ps at the crossings). The cell draws about 100 uA more with en high (231 against 128
uA at tt and -40 C in the bias bench), and 0.67 nA at most with en low. The RF sinks read as before
(21.08 uA for bias_iref_cold and 28.68 uA for bias_iref_hot). icp_ref settles within 0.3 % 330 to
570 ns after en rises, long before cp_en, and a 2 uA step into the top of Rref overshoots by 11 to
13 % at the three corners and both crossings (operating point and transients of the bias cell
alone).

Under mismatch, in 20 fixed-seed operating points of the bias cell alone at tt_27C_1v80, the DC
figure has a sigma of 3.0 % (2.63 to 2.92 V), against 1.9 % for the previous cell on the same seeds.
Most of it is the NMOS pair that copies the reference to icp_ref (2.6 %), which both cells share.
The two PMOS devices add 0.9 %, and the bandgap and the OTA's offset 0.35 % each. The row is set
without mismatch. If it is ever read under mismatch, a larger NMOS pair is the first step.

fc goes as Icp x R1 x Kvco, so with Kvco unchanged the model would give 2.85, 3.11 and 3.39 MHz at
tt, ss and ff (2.93, 3.06 and 3.68 MHz before), which takes ff further from its 3.75 MHz limit.

## Loop and model runs, and why the cell was taken back

With this cell and the coupled varactor slices (doc/failures/vco-gain-corners.md) the model bench
gave fc 3.02 and 3.11 MHz with 61.7 and 60.7 deg at tt and ss, jitter 0.473 and 0.656 ps, and the
loop bench met every row at tt, ss and ff (loop_lock 8.7, 38.1 and 7.7 ps, model_agrees 11.2, 14.0
and 14.2 %, power 25.73, 23.38 and 27.78 mW; fc 3.40 MHz with 58.1 deg at ff from the loop's fit).
With this cell alone the model bench gave fc 2.85 and 3.11 MHz at tt and ss. The pfdcp bench met
every row at ff with both crossings, and the bias and preset benches gave the figures above.

The model bench at ff_n40C_1v89 failed with this cell, with or without the new slices. Its divider
chain noise deck holds the bias cell, the VCO buffer, the ILFD and the TSPC chain, and runs .noise
from an operating point. With the bandgap in the bias cell that operating point fails at ff and
-40 C: dynamic and true gmin stepping and source stepping all fail, and the run went on past the
bench's 30-minute limit. Nodesets on the TSPC stages (master low, precharge high) did not help.
With `.option rshunt=1e10` (10 G from every node to ground) in the model bench's three noise decks
that hold the bias cell (divider chain, pump and PFD), the operating point converged, and the model
bench at ff_n40C_1v89 met every row with this cell and the coupled slices: fc 3.40 MHz, 58.1 deg,
jitter 0.429 ps and lock time 5.64 us (`signoff sim signoff/howvane.toml model --corner
ff_n40C_1v89 -j 1 --samples 0`, 749 CPU-s). The model bench has not run at tt and ss with the
rshunt lines, and no CI run has held the three changes together, because this was found after the
release's CI run had started. The release keeps the vdd/2 reference, and icp_r1 stands in
signoff/pending (icp-r1-supply) until a CI run holds the bandgap cell. The bias cell is commit fdba355,
taken back by 8b8229f. The branch that held it with the coupled slices and the rshunt lines was not
kept.

## Still open

Both crossings met the window with this cell, but with under 1 % of margin, and the cause is the
pump's ratio of charge slope to DC current (doc/failures/cp-gain-ratio.md), not the reference. A
larger margin needs that ratio to hold over the corners, that is, less charge from the steering
nodes in short pulses, or a reference that is trimmed. The bandgap's noise in the pump current has
not been counted apart from the model bench's jitter at tt and ss.
