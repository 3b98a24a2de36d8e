At the same slow and cold crossing, while the VCO did not start, the vco bench printed f_low 4.553 GHz, f_high 5.515 GHz and 58.8 % overlap. The frequency came from the zero crossings of the 10 mV kick as it decayed in the tank, so the coverage and overlap rows read as met on a dead oscillator. Only the swing row failed.

The bench now takes a frequency only from a tank that holds its swing. Over the window from 3 to 6 ns the mean swing of the first and of the last quarter of the cycles must each reach 0.3 V differential peak and differ by no more than 5 %, and otherwise the bench stops with an error that names the band and control voltage. tests/test_vco.py holds the known answers, among them a steady tank, a decaying ring and a tank still starting.
