Once C2's plate was cut from 1.03 to 0.23 pF to make room for the measured load on vctrl, the pfdcp bench read a pump current of 221 uA at ss_125C_1v71, Icp x R1 of 2.463 V (under the row's 2.739 V) and a static phase error of 23.2 ps, against 253 uA, 2.815 V and 5.9 ps before. The bench's pump deck loaded vctrl with the filter alone, so each pump pulse of about 30 fC moved vctrl by some 120 mV on 0.25 pF, which the pump's output and the dummy follower do not see in the loop. In pll_core the VCO's varactor wells and the routes put about 1.1 pF more on vctrl (model bench, AC at the lock point).

The pump deck now loads vctrl with a kit MIM capacitor of that load (1.07 pF) and the 20 fF route of the floorplan estimate, in place of the VCO core, whose varactor model overflows at the operating point when the core is held off. With it pfdcp reads 318.6, 255.6 and 387.7 uA, Icp x R1 of 2.963, 2.846 and 3.014 V and at most 9.9 ps of static phase error at tt, ss and ff (`signoff sim signoff/howvane.toml pfdcp --corner CORNER`). The spur run uses the same deck, so its ripple is no longer the filter's alone.
