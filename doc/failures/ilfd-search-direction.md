At ss_125C_1v71 the trim search picked code 1, whose free-running output of 2.419 GHz counts 128, one count above the target, because codes 1 and 2 (127) tie when compared by the middles of their counts and the search keeps its own code. Injected at 4.38 and 4.46 GHz, outside its locking range, the divider stayed near its free-running frequency (2.407 and 2.401 GHz), so a band window would have counted 256 and the band search would have read a band below 4.8 GHz as too high. The same code also put the lower lock edge at 4.62 GHz, with no margin. Away from lock the divider is pulled much harder from above its free-running frequency than from below (38 MHz at 5.22 GHz against 12 MHz at 4.38 GHz here).

The trim target now carries an offset of -1 count (127), so the calibrated output sits a little below 2.4 GHz at every corner (2.381, 2.390 and 2.393 GHz at tt, ss and ff). Every point from 4.38 to 5.22 GHz then counts on the right side of 256, with 250 and 258 as the closest at tt, and the lower edge at ss moved to 4.55 GHz. The sequencer's ILFD offset register has to default to -1 for the silicon to pick the same code.
