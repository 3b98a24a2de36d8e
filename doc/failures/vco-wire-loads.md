The VCO core carried no estimated wire load, and the vco bench loaded the VCO buffer's inj output with a 30 fF plate where the ILFD tail gate it drives is about 60 fF plus a 10 fF route. Both made the bench read the VCO high and the injection larger than in the loop.

vco_core now carries the loads of the floorplan note: 30 fF on each tank side, 1 fF on each varactor gate, and 80 fF on vctrl for the varactor wells. The bench loads inj with a copy of the ILFD tail device and 10 fF for its route, and the buffer's dummy side carries 69 fF to match.
