The first drawing carried met1 along the whole of every source and drain finger of the cross-coupled pair, as the kit's own device generator draws them. The extraction (`signoff extract signoff/ilfd.toml ilfd_core`) put 67 fF between outp and the tail node and 65 fF between outn and the tail, most of it met1 fringe onto the gates beside each strip. With every trim switch open the core ran at 2.432 GHz at tt and 2.318 GHz at ss (`signoff sim signoff/ilfd.toml free --corner CORNER`), against 2.580 and 2.457 GHz on the schematic.

The drains now stay on li over the diffusion and take met1 only beyond it, on the way to their buses, and each source has one short met1 pad under its via to the met3 strap. The tail coupling fell to 38.8 and 36.8 fF and the frequency rose to 2.446 GHz at tt and 2.331 GHz at ss. The rest of the shift, about 130 fF across the tank, is wiring that the drawing needs, and the fixed capacitors must shrink to take it up.
