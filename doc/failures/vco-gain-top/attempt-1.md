Four slices of 14, 56, 54 and 30 fingers at taps of 1.22, 1.28, 1.34 and 1.40 V, behind coupling
capacitors of 8 to 15 times their largest capacitance (0.81 to 1.82 pF), so that each sees nearly the
whole tank swing and the gain holds at the top of the window. At ss the gain in band 3 at 1.25 V rose
from 115 to 154 MHz/V, but nothing held the corners together and ff peaked at 313 to 342 MHz/V over
its lock range (384 at the fast and hot crossing). At ff's lock point (band 3 near 0.95 V) the gain
went from 265 to about 307 MHz/V, which would take fc above 3.75 MHz. The first ff sweep also stopped
in the operating point ("out of range for cosh" in the kit's varactor) with starting values of 0.85 V
on the varactors' well nodes; without them every run converged. Not kept. Figures are from the scratch
sweeps described in doc/failures/vco-gain-top.md.
