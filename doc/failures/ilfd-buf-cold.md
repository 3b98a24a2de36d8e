The first ILFD buffer was an AC-coupled inverter biased at its own threshold, followed by an output inverter. With ss models at -40 C and 1.71 V it stopped switching: the ILFD tank ran free at 0.13 V differential peak, but the first inverter swung only 0.69 to 0.84 V and the output never crossed vdd/2, so the trim search counted zero at codes 2, 4 and 8. An inverter biased at its threshold needs Vtn + |Vtp|, about 2 V at that crossing, so at 1.71 V both devices sat in weak inversion and drew 5 uA, too little gain-bandwidth for 2.4 GHz.

The buffer now opens with an NMOS stage on a 5.2 k load, biased at its own drain voltage, which needs only one threshold and gives a gain near 4 at 2.4 GHz. The self-biased inverter follows it through a coupling capacitor, and a second inverter before the output completes the swing. At that crossing the output now swings rail to rail with the tank at 0.1 V (code 15), and the search finds its code. Only inp drives the preamplifier; inn carries a 20 fF capacitor that stands for its load.
