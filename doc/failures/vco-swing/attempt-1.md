The band capacitors were made 1.2 times larger (7.23, 10.35 and 14.68 um) with 62 tail units, to bring the
lowest band under 4.68 GHz at the slow and cold crossing. It met that (4.624 GHz), and it is the release,
but the settled tank's smallest swing at ss_125C_1v71 went from 1.196 to 1.185 V, against the vco_swing
row's 1.2 V (vco bench, settled start, band 0 at 0.40 V). Details are in doc/failures/vco-bank-shift.md.
