The first outbuf bench read the VCO's supply pushing from the same window as its output figures, 6 to 10.5 ns after the 10 mV kick that starts the tank, and printed -234 MHz/V at tt. The tank had not settled there. In runs of the bench's deck (benches/decks/outbuf_output.sp) made outside sign-off at tt, in band 3 with 0.85 V behind R1, the frequency read 4.772 GHz from 3 to 7 ns, 4.801 GHz from 15 to 19 ns and 4.852 GHz from 55 to 59 ns, still rising by about 0.7 MHz a ns, while the swing fell from 1.57 to 1.43 V differential peak. Over the first 35 ns vctrl came back by 60 mV from where the start had pushed it (through R1, about 20 ns), the tail node rose from 0.23 to 0.31 V, and the top varactor offset fell from 1.464 to 1.428 V. The tail filter and the varactor offsets settle over tens of ns (the offsets with about 70 ns), so every frequency read in the first 15 ns lies 1 to 2 % below the settled one.

Pushing settles sooner than the frequency itself. At 0.977 V in band 3 (tt, every supply at 1.78 and 1.82 V) it read -241 MHz/V from 3 to 8 ns, -220 from 6 to 11 ns, -179 from 25 to 30 ns and -175 from 55 to 60 ns. At the bench's lock points the 6 ns window read -234, -369 and -136 MHz/V at tt, ss and ff, the 25 ns window -179, -313 and -157 MHz/V, so the early reading is not even a bound. A 1 MHz ripple is slow against all of these networks, so the settled figure is the one that the ripple sees. The bench now reads pushing from two runs of 30 ns (25 to 30 ns). Duty cycle, swing, crossing point and the output buffer's delay moved by less than 0.03 points, 0.4 %, 0.2 mV and 0.15 ps between the 6 ns, 25 ns and 55 ns windows of one 60 ns run at tt, so they keep the short run.

Not mended here: the vco bench reads its frequencies and its pushing from 3 to 6 ns, the band search of the sequencer is emulated from 5 to 15.5 ns of pll_core, and the outbuf bench's band search and lock point follow the vco bench's 3 to 6 ns. The loop locks where the settled tank runs at 4.8 GHz. At 55 ns band 3 already runs at 4.852 GHz with 0.85 V, so at tt the settled loop would hold band 3 near 0.6 V, where the short runs put its lock point at 0.977 V. Reading the frequencies after 150 ns or more, or starting the runs with the tail filter, the varactor gates and the offsets at their settled voltages, would mend all three.

The vco bench now starts each measured run with vctrl, the tail gate and the varactor gates set
against the jump that a plain start leaves on them (doc/vco.md, Bench). Read that way, two rows
that the early reading had met are missed: the swing at ss_125C_1v71 (1.196 V against at least
1.2) and the lowest frequency at the slow and cold crossing (4.760 GHz against at most 4.68). The
outbuf bench still starts its VCO runs plainly.

Calibration's oscillator fit, the model bench's VCO runs and the loop bench's transistor run now
start from the vco bench's state at the corner, taken from a plain run of its deck. The band trials
on pll_core start the same way from a plain trial of pll_core, because preset holds vctrl stiffly
there and the vco bench's state would start them 1.8 % fast
(doc/failures/calibration-window-start.md). A plain trial reads 0.14 % low at tt and 2 % low at
the slow and cold crossing.
