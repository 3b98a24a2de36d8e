The PFD outputs were first sized for 15 fF each. The pump's switch gates are 32 fF on up and upb (PMOS, 40 um) and 17 fF on dn and dnb (NMOS, 16 um), and their capacitance changes as the channel forms, so the edges into them are not symmetric. With copies of those four devices as the bench load, dnb stayed low 23 ps shorter than dn was high, and up lost 13 ps against set_up, at tt.

We gave each of the four drivers its own P/N ratio (11.5/3 um on up, 6/3 on upb, 7.5/3 on dn, 4.1/3 on dnb) so that each pulse keeps the width of its set node. The up and dn widths now match within 4 ps, and the upb low time and the dn width within 8 ps, at all three corners. The up side still lags the down side by 13 to 22 ps on both edges, which shortens the overlap of up and dn by that much but does not change the pump's charge.

If the pump's switch sizes change, the ratios must be set again with the pfd bench.
