The tail was raised to 66 units at half the current density (1584 um), with bias nodesets in the vco deck
for its operating point. The vco bench read 1.253 V at ss_125C_1v71 with every vco row met at the three
corners and both crossings. Every band moved 20 to 40 MHz down, though, so calibration kept band 4 at each
corner, and at ff_n40C_1v89 the loop locked at 0.76 V where the gain is 282 MHz/V: the model read fc
3.85 MHz against the bandwidth row's 3.75 MHz and model_agrees 22.2 % against 20 % (`signoff sim
signoff/howvane.toml loop model`, schematic). The change was left out. More swing at ss needs a gain at
the lock point that does not rise at ff. Details are in doc/failures/vco-bank-shift.md.
