The band switches' open nodes were pulled up to vdd through 22 k, so they rode the tank swing to about 2.6 V at ff_n40C_1v89, across thin-oxide devices rated for 1.8 V.

Each pull now goes to half the band bit, set by two 40.8 k resistors from the bit to vss. An open switch sits near vdd/2 and its nodes swing between about 0.3 V and 1.75 V at ff, and a closed switch still has its nodes at vss. The vco bench prints switch_stress_v, the largest voltage across any two terminals of a band switch (drain, gate, source and body) over the measuring window, in every band at 0.40, 0.85 and 1.30 V.

The first run of the new bench read 1.92 V at ff_n40C_1v89, from a closed switch. Its gate sat at vdd, 1.89 V, and carried 33 mV of the tank's ripple through the switch's own capacitance. The switch drivers now take their high level from a rail at 0.92 vdd, which costs about 8 % of the gate drive. switch_stress_v is 1.78 V at ff and 1.59 to 1.69 V elsewhere.
