The row on Icp x R1 read the bias bench, which multiplied the pump reference by a typed ratio of
ten and by R1, and gave 2.741 V at ss_125C_1v71. The pump itself was never in that figure. The
pfdcp bench of the time, with ideal div edges, measured a pump current that gave 2.69 V at ss and
2.82 and 2.85 V at tt and ff.

The charge per second of offset is not one number. At tt the pfdcp bench gives 356 uA between
-20 and +20 ps and 315 uA between -100 and +100 ps, against 310 uA in DC, and an earlier run gave
286 uA between -300 and +300 ps. Short pulses also carry the charge of the steering nodes, so a
span that is not centred moves the figure by several percent. Our first trim of the mirror (to 10.68 and then 10.31 units) came from
runs whose first +100 ps offset landed 20 to 85 ps wide of it, before the bench had learnt the
TSPC stage's delay, and it took ff to 3.05 V once the offsets were right.

icp_r1_v now comes from the pfdcp bench, from the pump current that it measures between offsets
of -100 and +100 ps at the pins, after its delay is learnt, and R1 measured in the same two runs
through a second filter cell. With the mirror at its ten units this holds 2.883 V within 5 % at
every corner, so the mirror was left as it was.
