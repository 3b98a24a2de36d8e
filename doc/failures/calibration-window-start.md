With every VCO run of the calibration, model and loop benches started from the vco bench's start state, the band trials on pll_core read the tank 1.8 % fast. At tt (trim 7) band 4 read 4.9556 GHz against 4.8555 GHz from a plain start, band 2 read 4.7761 against 4.6849 GHz, and calibration moved from band 3 to band 2. The started trial fell by about 4 MHz a ns over its window (4.801 GHz from 2 to 5 ns).

The start state is fitted to a vctrl fed through R1, where the start pushes vctrl up by 60 to 130 mV and the varactor gates rise with it. In a band trial preset holds vctrl through its 1.3 k switch, so vctrl hardly moves, and the varactor gates fall as the tank starts (the top one from 1.462 to 1.412 V at tt) before they return. The vco bench's offsets push them the wrong way. A plain run of 100 ns of the band 2 trial, made by hand from the bench's deck at tt, read 4.6849 GHz from 5 to 15.5 ns and 4.6914 GHz from 80 to 90 ns, so at tt the plain trial is 0.14 % low. At the slow and cold crossing it is not. There the loop bench's transistor run, started from the vco bench's state at the settling run's lock point (0.770 V in band 2), ran at 4.949 GHz, where the oscillator fit anchored to the plain trial put 4.8 GHz.

The band trials now take their jump from a plain trial of 6 ns at band 3 on pll_core itself, read as the vco bench reads its own run (the cycles from 3 ns, START_SCALE 1.45). The trial at tt then read 4.6880 GHz. At the slow and cold crossing it read 4.9087 GHz against 4.8130 GHz from a plain start, and a plain run of 100 ns read 4.8950 GHz from 80 to 90 ns, still rising by about 0.3 MHz a ns. The oscillator fit and the model bench's VCO runs keep the vco bench's state, because each feeds vctrl through R1. The loop's transistor run, which is kicked with 1.2 pC and read 46.9 and 86.5 MHz fast from the vco bench's state at the two crossings (78 MHz at tt), takes its jump from a plain run of 6 ns of its own deck, and then read 4.8037, 4.7955 and 4.7970 GHz at the slow and cold crossing, the fast and hot one and tt. The model bench's VCO deck in band 2 at the slow and cold crossing read 4.7812 GHz from 3 to 6 ns after a plain start, 4.9113 GHz from 90 to 100 ns, and 4.9137 GHz from 3 to 6 ns from the start state.
