The model bench's jitter estimate at tt gave the VCO 4.6 ps^2, and its ISF had a mean almost equal to its rms: every kick read as a phase shift of the same sign. Two faults in the bench made it. The kicks stepped through the cycle by 1/20 of the nominal 208 ps period, but the tank ran about 0.5 % slower, so the 20 kicks landed within a third of the cycle. And the crossing times were counted in half periods of the mean period, so the count slipped as the frequency drifted by up to 3 % while the swing settled, which the fit then took as steps.

The kicks now step by the golden ratio of a cycle, which spreads them over it whatever the period, each crossing is counted as the next half cycle, and vctrl is held stiffly during the run. At tt the ISF then runs from +7.9e11 to -7.0e11 rad/C over the cycle, with a small mean. A test with a drifting period covers the count.
