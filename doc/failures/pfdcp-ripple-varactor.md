The pfdcp bench's spur run held the VCO core off on vctrl as a load. With the core's new varactor
slices, whose gates sit on offset taps through coupling capacitors, ngspice printed "out of range
for cosh" in the kit varactor's model (xvar4_n) while it solved the operating point, at tt, at
ss_125C_1v71 and at ss models, -40 C and 1.71 V. It recovered by gmin stepping, but the log held an
error, so the bench failed. Starting from gmin stepping (noopiter), a shunt conductance on every
node and nodesets on the varactor nodes each still overflowed at the slow and cold crossing.

The spur run now loads vctrl with the filter alone. The filter's C2 already takes the place of the
varactor and pump load (the architecture, Loop), so the ripple is the larger one. The VCO gain runs,
with the core enabled, are not affected. The core held off with en low is a state that the loop also
passes through, so the overflow bears on the VCO cell itself.
