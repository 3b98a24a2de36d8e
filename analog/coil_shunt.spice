.subckt coil_shunt a b

* SERIES BRANCH
lcoil a loss 3.0n $ with the 3.2 pF block in ilfd_core, resonates the 0.39 pF tail node at 4.8 GHz
rloss loss b {2*3.14159265*4.8e9*3.0n/coil_q} $ omega L / coil_q at 4.8 GHz, 8.2 ohm at tt

* SUBSTRATE
* The substrate is the global node 0, so the cell keeps only the ports a and b.
coxide_a a substrate_a 25f $ half of about 50 fF of oxide under the spiral
rsubstrate_a substrate_a 0 400 $ spreading resistance under one half
coxide_b b substrate_b 25f $ as coxide_a
rsubstrate_b substrate_b 0 400 $ as rsubstrate_a

.ends
