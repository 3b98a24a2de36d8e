The first shunt coil (3.5 nH with a 3.2 pF block) narrowed the locking range instead of widening it: the upper edge was 4.96 GHz with the coil and 5.0 GHz with lsh left open. An AC run of the tail node showed why. With 48 um pairs and the halves of coil_ilfd coupled by 0.5, the tail node held only 12 fF at 4.8 GHz beside 22 mS of pair conductance, because the pairs' gate capacitance is largely cancelled by the small common-mode inductance of the tank. A 3.5 nH branch on such a node is inductive and takes injected current away from the pair.

The pairs are now 288 um and the coil halves are coupled by 0.7, which gives the tail node 0.39 pF, and the shunt coil is 3.0 nH, which with the block cancels that capacitance at 4.8 GHz. An AC run of the tail node at the calibrated code puts the resonance at 4.76 GHz at tt, and the locking range there is now 578 MHz with the coil against 500 MHz with lsh left open.
