In the first pfd bench runs at ff_n40C_1v89, the copy with ref_in 1 ns ahead gave a 5.9 ns dn pulse and a short up pulse every cycle, as if div led by 5.7 ns.

The DC solution had left both hold nodes at mid-rail (0.81 V), the symmetric point of the keeper latch. Both flip-flops therefore looked set, and the reset they caused came at 1 ns, together with the first ref_in edge, which was lost. With equal frequencies a tri-state PFD keeps the phase it has seen, so every later cycle repeated the error.

The bench now starts every copy reset, with an initial condition of vdd on both hold nodes. Without it, the nodes resolve into the reset state within 1.3 ns at ff_n40C_1v89 and the DC solution is already reset at tt and ss, so benches whose first clock edge comes after 2 ns are not affected.
