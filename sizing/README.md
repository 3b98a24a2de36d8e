# Sizing tables

The tables are written by `sizing/sweep.py` (`make sizing`, about 1.5 minutes) from ngspice runs on the kit's combined models, and each one starts with a comment line saying so. They are regenerated, never edited.

| table | contents |
|---|---|
| gmid_nfet_01v8.csv, gmid_pfet_01v8.csv | one 5 um device at L = 0.15, 0.3 and 0.6 um, tt, 27 C, \|VDS\| = 0.9 V, VSB = 0. Rows run over the overdrive VGS - VT from -0.2 to 0.6 V, with VGS, VT (as the model reports it, with DIBL at that drain voltage), ID/W in uA/um, gm/ID, intrinsic gain gm/gds and fT = gm / (2 pi Cgg), where Cgg holds both overlaps. PMOS values are magnitudes. |
| inverter_fo4.csv | fan-out-of-four delay of an L = 0.15 um inverter (PMOS twice the NMOS width), driven by an equal inverter and loaded by four copies that are loaded in turn, at tt_27C_1v80 and at ss models, 125 C, 1.71 V. |
| tspc_toggle.csv | highest input frequency at which a nine-transistor TSPC flip-flop with qb fed back to d still divides by two, with an inverter on q and the next stage as load, at the same two conditions. All NMOS are wn and all PMOS wp. A frequency passes when four q periods each equal two input periods within 1 % and q swings to within 10 % of both rails. The next frequency up that failed is listed beside it. |

A device comment that takes its size from a table names the file and the point used, for example `$ gm/ID 14 at L 0.3 (sizing/gmid_nfet_01v8.csv)`. The tables are for first sizing. Each block is still judged by its own bench at every corner, and a size that a bench moved away from the table says so in its comment.
