With three varactor slices of equal size at 1.03, 1.33 and 1.63 V, the VCO gain peaked near 1.0 V at tt but near 0.78 V at ss_125C_1v71 and 1.15 V at ff_n40C_1v89. The kit moves the varactor threshold by 0.11 V either way at those corners, and the offsets, taken from vdd, move the same way by 5 %. With the slices at 0.95, 1.25 and 1.55 V, the lowest band at ss reached only 55 MHz above its 0.85 V frequency, short of the 60 MHz that calibration needs.

The offsets now run from 0.67 to 1.72 V over four slices, and the two outer slices are the larger ones (64 and 70 fingers against 44). The gain curve is flatter over the window, each band reaches 60 MHz or more either side of 0.85 V at every corner, and the gain at the preset stays within a few percent of 2 pi x 220 MHz/V.
