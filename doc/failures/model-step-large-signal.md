The model missed the model_agrees row at ss_125C_1v71. Its response to the 1 ns phase step differed from the settling run's by 25.5 % of the peak, against 20 %, while the two transistor runs came within 9.3 and 10.9 % (`signoff sim signoff/howvane.toml loop --corner ss_125C_1v71 --out build/int/loop2_ss_125C_1v71`, schematic blocks). tt and ff passed at 15.2 and 17.0 %.

The plant's VCO was a line through the preset frequency with the gain of the lock point. At ss the lock band bends by -114 MHz/V^2 and locks at 0.655 V, 0.15 V below where preset leaves vctrl. The settling run's pull-in takes vctrl up to 1.06 V, where the band's gain is 143 MHz/V against the line's 235 MHz/V, so the line ran 14 MHz fast and the model took the step back sooner than the loop.

The plant now follows calibration's quadratic in the lock band, written about the lock point so that the linear loop keeps its gain there (kvco2_hz_per_v2 and v_gain, optional and 0 and v_preset by default). Rebuilt offline from the tables of that run and of its tt and ff companions (`--out build/int/loop2_CORNER`), the worst response comes to 15.5 % at ss, 12.3 % at tt and 16.5 % at ff. fc and the phase margin do not change. The model bench must pass the two keys from its fit before a run shows it.

Most of what remains against the settling run is that run's start. Its pump is enabled 2.8 ns before the step and loses its first two up pulses at tt and ss (one at ff), and its stand-in oscillator loads vctrl with 0.25 pF where the transistor VCO puts 1.0 to 1.2 pF. With both taken into the model, the settling run agrees within 4.5, 6.6 and 6.1 %.
