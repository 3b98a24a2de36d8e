The inj net carried 15 fF of estimated route instead of the floorplan's 10 fF. vco_buf kept 5 fF of inj
route inside the cell from before the floorplan estimate, and pll_core, the vco, ilfd, pfdcp and model
benches each place the floorplan's 10 fF on the same net. Each 10 fF on inj costs about 4 % of the
injection, so the ILFD's locking range was judged with about 2 % less injection than the floorplan gives.

vco_buf no longer places a load on inj; the route is placed once, at the level that instantiates the
buffer. The 5 fF on the dummy side stays, since it stands for the in-cell wire that the dummy load mirrors.
