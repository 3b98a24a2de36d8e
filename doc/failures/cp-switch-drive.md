With its switches driven straight from the PFD, the pump gave a static phase error of 25 to
41 ps over the control window in the pfdcp bench (largest 34 ps at tt, 41 ps at ss, 30 ps at ff).
With ideal complementary pulses of 30 ps and 80 ps edges the same pump gave 0.4 to 3.8 ps, so
the cause lay in the gate waveforms.

We recorded the PFD's four outputs at zero offset and replayed them into the pump alone, one
signal at a time against ideal pulses with the same crossings. The loss came from upb. At
vctrl = 0.85 V the PMOS switch is a source follower that carries the full current only while its
gate is below about 0.45 V, so the slow tail of each upb edge took about 30 ps from the source's
window. The sink's window stayed within a few picoseconds of the crossing-to-crossing width.
Body-tied or twice-wider PMOS switches moved the error by less than 2 fC a cycle.

Each of the four switch gates is now driven by a two-inverter buffer inside the pump, so the
current turns at the first inverter's mid-swing threshold and the switch gates see edges near
30 ps. The largest static phase error over the window is now 9.3 ps at tt, 12.3 ps at ss and
9.1 ps at ff.
