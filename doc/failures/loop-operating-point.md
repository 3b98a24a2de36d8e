The loop bench starts its transistor runs from an operating point, so that the bias, the VCO tail mirror and the varactor offsets are settled at time zero and the tanks need only a kick. At ff_n40C_1v89 (and at ss_125C_1v71 with -40 C) that operating point did not converge for any pll_core deck, with the VCO on or off. Plain Newton, gmin stepping, source stepping and ngspice's transient operating point all failed, with the kit's varactor model printing range errors for cosh. At tt and ss_125C_1v71 the same decks converged once vctrl and the C1 node were held by initial condition and the tanks had node sets.

A 1 G leak from every node (option rshunt) made the operating point converge at ff, but it moved the VCO at tt from 4.779 GHz to 5.217 GHz in band 2 at the preset voltage, and it gave the fit a negative gain at ff. That leak must not be used with this varactor model.

The PFD's keeper latches turned out to be what Newton could not resolve. Left free, the operating point puts their hold nodes near mid-rail (as in doc/failures/pfd-lost-first-edge.md). With an initial condition of vdd on both hold nodes, so that the PFD starts reset, source stepping converges at ff_n40C_1v89 and band 4 runs at 4.926 GHz at the preset voltage there. The bench now sets that initial condition in every pll_core deck.
