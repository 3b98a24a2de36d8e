.subckt coil_vco a b

* SERIES BRANCH
lcoil a loss 0.93n $ resonates 1.18 pF differential at 4.8 GHz
rloss loss b {2*3.14159265*4.8e9*0.93n/coil_q} $ omega L / coil_q at 4.8 GHz, 2.55 ohm at tt

* SUBSTRATE
* The substrate is the global node 0, so the cell keeps only the ports a and b.
coxide_a a substrate_a 40f $ half of about 80 fF of oxide under the spiral
rsubstrate_a substrate_a 0 250 $ spreading resistance under one half
coxide_b b substrate_b 40f $ as coxide_a
rsubstrate_b substrate_b 0 250 $ as rsubstrate_a

.ends
