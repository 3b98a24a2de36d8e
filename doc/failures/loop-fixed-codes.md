The loop bench typed in band 4 and trim 6, the codes that the vco and ilfd benches' searches had picked at tt. At ss_125C_1v71, where the ILFD search picks trim 2, the transistor run gave 33 or 34 tank cycles in each divider cycle, so the ILFD was not locked and the corner showed no lock. At ff_n40C_1v89 the loop locked at codes that calibration would not have picked, so the lock it showed said nothing about the calibrated loop.

The bench now picks both codes at its corner as the sequencer does (benches/calibration.py). The trim search counts the free-running ILFD of the ilfd bench over 16-cycle windows, and the band search counts div8 of pll_core itself at the preset voltage over 32-cycle windows, each as a successive approximation followed by the neighbouring code. The VCO is then fitted in the chosen band, and the bench fails where the settling run locks outside the span of that fit.
