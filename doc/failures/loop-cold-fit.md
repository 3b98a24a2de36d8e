At the slow and cold crossing (ss models, -40 C, 1.71 V) the loop bench printed lock_error_ps 6667. The settling run locked at 0.628 V, 0.18 V below the preset voltage, and the transistor run, started at that vctrl, ran about 30 MHz fast. Its four unstepped cycles drifted 122.6 ps, the step up was taken back well beyond that, and vctrl moved with the sign of both steps, but after the step down the offset kept growing with the drift, so the check could not tell that correction from the drift. Every div cycle held 32 tank cycles.

The stand-in oscillator of the settling run is a quadratic through 0.6, 0.85 and 1.1 V, moved to what pll_core gave at the preset voltage. 0.18 V from the anchor, near the low end of the fit, it misses the transistor VCO by about 30 MHz there, and the drift from that start is as large as what the step down takes back in four cycles. A fit anchored nearer the lock point (a second anchor from pll_core at the settling run's final vctrl, or a start of the transistor run at the vctrl that the loop itself settles to) is the fix, and is not applied yet.

The transistor run now reads its tank from 10 ns of its placement run and, where the tank runs more than 5 MHz from 4.8 GHz, moves its start once along the fit's slope and places again. With the settled starts of this release the placement at the slow and cold crossing read 4.847 GHz at the settling run's 0.779 V and 4.801 GHz at the moved 0.560 V, and the bench showed lock there (lock_error_ps 20.3). Its step up took back only 2 ps more than the drift, because the tank still slowed after its start (doc/loop.md, Results).
