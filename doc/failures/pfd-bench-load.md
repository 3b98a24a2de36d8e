Once the pump drove each switch gate through two inverters of its own, the pfd bench still loaded
the PFD's outputs with copies of the switch devices (32 fF and 17 fF), so its widths and skews
described a load that the PFD no longer drives. Its switch_mismatch_ps was taken at the PFD's upb
and dn, which are not the switch gates either.

The bench now copies the pump's drivers and switches from analog/cp.spice onto every output, and
takes switch_mismatch_ps at the copies of the switch gates. With the lighter load the width
mismatch at the outputs rose from 1.7 to 6.6 ps at tt and the pair skew from 5.6 to 15.4 ps, while
the upb and dn widths at the switch gates stay within 7 ps. A taper of the output drivers scaled
down to the new load with the same P/N ratios doubled both, so the drivers were kept.
