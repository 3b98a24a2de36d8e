At the crossing of ss models, -40 C and 1.71 V the pfdcp bench gave a static phase error of
194.5 ps at vctrl = 0.40 V and 94.8 ps at 0.55 V, and a pump current of 171 uA, while a DC sweep
of the pump with its switches held gave 265 uA and a source and sink within 1 % of each other over
the whole window there.

The bench set vctrl by an initial condition. There Newton failed at the operating point (gmin and
source stepping too), and ngspice fell back to a transient operating point, which ignores .ic. vctrl
started at 0.08 V instead of 0.40 V, so every run at that crossing measured the pump near 0.1 V,
with the sink in triode and the follower out of its range, and the figures named points that were
never simulated. Nothing in the log was an error.

The bench now holds vctrl with a kit transmission gate from a source at the point through the
operating point and opens it 0.8 ns into the run, before the first clock edge, and it starts the
PFD reset by initial condition. It reads vctrl at the start of every run and fails when it is more
than 1 mV from the point.
