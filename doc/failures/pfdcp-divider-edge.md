Once the pfdcp bench clocked div through a TSPC stage instead of an ideal 50 ps source, the static
phase error at 0.85 V went from 5.5 ps to -38 ps at tt, and to about -80 ps over the whole window
at ss models, -40 C and 1.71 V.

div came from the stage's q inverter (0.5 and 1 um), which drove the 13 fF route to the PFD with
a 10 to 90 % rise of 242 ps at tt against the 40 ps of ref_in. The PFD's input buffers read a slow
edge late, so the loop would have settled with div that much ahead of ref_in. The divider bench had
loaded div with 10 fF and never printed its edge.

Both divider outputs now leave through a buffer leaf (div_buf: 1 and 2 um, then 6 and 12 um) in
analog/top/divider.spice, and pfdcp clocks div through a TSPC stage and that buffer. The divider
bench loads div with the PFD's first input inverter and 13 fF and div8 with a kit inverter and
25 fF, and prints the slower 10 to 90 % edge of each.
