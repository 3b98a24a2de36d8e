# Floorplan and wire loads

Until the blocks are drawn, every net that runs between devices or between blocks carries an
estimated wire capacitance to ground. We take the route lengths from a floorplan sketch of the
core, about 450 um by 350 um, with the two coils on the left edge, the VCO core and its buffers
between them, the ILFD and the TSPC chain below, and the PFD, pump and filter on the right beside
the reference pin.

The capacitance per micron is the area and fringe capacitance to substrate from the kit's Magic
technology file (sky130A.tech, defaultareacap and defaultperimeter), with the route's width. We
add no coupling to neighbours, since most of these routes are shielded or run alone.

| layer | area (aF/um2) | fringe (aF/um per edge) |
|---|---|---|
| met2 | 17.5 | 37.8 |
| met3 | 12.4 | 41.0 |
| met4 | 8.4 | 36.7 |

| net | route | layer and width | length (um) | fF/um | load (fF) | where it is placed |
|---|---|---|---|---|---|---|
| tankp, tankn (each) | VCO core to the coil, with taps to the VCO and CML buffers | met4 4 um, met3 1 um taps | 120 + 2 x 80 | 0.107, 0.094 | 30 | vco_core |
| varactor gates (each side) | slices to the tank bus | met2 1 um | 40 | 0.093 | 4 | vco_core, 1 fF on each of the four slice gates |
| inj | VCO buffer to the ILFD tail gate | met3 1 um | 100 | 0.094 | 10 | pll_core, benches that load vco_buf |
| ILFD tail node | tail drain to the pair's sources | met2 1 um | 30 | 0.093 | 3 | ilfd_core |
| clk2g4 | ILFD buffer to the first TSPC stage | met2 0.5 um | 60 | 0.084 | 5 | pll_core, benches that load ilfd_buf |
| vctrl | filter to the varactor well and the pump output | met2 1 um | 200 | 0.093 | 20 | pll_core, benches that load vctrl |
| div | last TSPC stage to the PFD | met2 0.5 um | 150 | 0.084 | 13 | pll_core, benches that load the PFD's div input |
| ref_in | reference pin to the PFD | met3 1 um | 200 | 0.094 | 20 | pll_core, benches that drive ref_in |
| div8 | third TSPC stage's buffer to the logic | met2 0.5 um | 300 | 0.084 | 25 | pll_core |

Two loads belong to devices, not routes, and are worked out by the cell that holds them: the
bottom plate of the ILFD's DC-block MIM on lsh (the plate's area and perimeter at the met3
figures above), and the varactor's n-well on vctrl (120 aF/um2 of well area to substrate).
The VCO's varactor has 374 fingers of 2 x 0.18 um over both sides. At a finger pitch of about
0.68 um in a well about 2.4 um wide, with the array edges, the wells cover about 670 um2, which puts
80 fF on vctrl.
