* R1 alone: a second filter cell, its C1 node grounded, carries a test current through R1.
ir1_test 0 r1_probe 1e-05
xr1_probe vdd 0 0 r1_probe lpf
vr1_zero xr1_probe.zero 0 0
