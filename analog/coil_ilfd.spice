.subckt coil_ilfd a b ct

* HALVES
* The two halves of a symmetric centre-tapped spiral are strongly coupled. k = 0.7 leaves 0.26 nH for the common
* mode on each side, which is what the pair's gates and the tail node see at 4.8 GHz.
lhalf_a a loss_a 0.882n $ 3.0 nH differential with the coupling, resonates 1.47 pF at 2.4 GHz
rloss_a loss_a ct {2*3.14159265*2.4e9*1.5n/coil_q} $ omega L / coil_q at 2.4 GHz for each 1.5 nH half, 2.06 ohm at tt
lhalf_b ct loss_b 0.882n $ as lhalf_a
rloss_b loss_b b {2*3.14159265*2.4e9*1.5n/coil_q} $ as rloss_a
kcouple lhalf_a lhalf_b 0.7

* SUBSTRATE
* The substrate is the global node 0, so the cell keeps only the ports a, b and ct.
coxide_a a substrate_a 50f $ half of about 100 fF of oxide under a 3 nH spiral
rsubstrate_a substrate_a 0 300 $ spreading resistance under one half
coxide_b b substrate_b 50f $ as coxide_a
rsubstrate_b substrate_b 0 300 $ as rsubstrate_a

.ends
