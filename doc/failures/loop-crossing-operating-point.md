At the slow and cold crossing (ss models, -40 C, 1.71 V) the loop bench stopped in calibration's plain band trial of 6 ns (`band_start_3.sp`, from `benches/decks/calibration_band.sp`). ngspice printed "Error: 13897.1 out of range for cosh in line b.xpll.xvco.xvar4_n.bcg" during source stepping of the operating point, and the bench fails on any ngspice error. Plain Newton fails for every pll_core deck at every corner, so these decks always rely on gmin stepping. At that crossing both dynamic and true gmin stepping failed, at 1.68 V as well as at 1.71 V, and source stepping then drove the varactor model out of range.

We ran the operating point of the failing deck alone with blocks of pll_core replaced by resistors. With the TSPC chain taken out, dynamic gmin stepping completed at the slow and cold crossing, whatever else was left in. The chain has no DC state of its own. With its clock held high, each stage's master, precharge and state nodes form an inverting loop that only subthreshold leakage closes. At tt the operating point put precharge at 0.90 V and state at 0.37 V in every stage, a balance of leakage currents. With ss models at -40 C those currents fall far below the gmin steps, so the steps cannot reach a solution. Plain Newton fails for a different reason. The preset bandgap in lpf, and the pump, the VCO and cml_buf with the bias, each need gmin stepping on their own, and dynamic gmin stepping handles them.

The decks that run pll_core from its operating point (`calibration_band.sp`, `calibration_trim.sp` and `loop_transistor.sp`) now hold each TSPC stage by initial condition in the state it keeps with its clock high. Master is low and precharge is at vdd, so state is driven low and q is high. This is the level that clk2g4 and each stage's q take at the operating point at tt and at the crossings. For the failing deck, dynamic gmin stepping then completed without error at ss models and -40 C at 1.68 and 1.71 V, and at tt. The operating point took 4 to 5 s instead of 13 to 17 s. At tt every node outside the chain stayed within 0.1 mV of the old solution.

`.option rshunt=1e10` also let dynamic gmin stepping complete, but it must not be used. It puts a leak on every node, including the varactor's internal node, and with it the VCO tuned the wrong way (doc/failures/vco-varactor-rshunt.md). Node sets on the bias outputs removed the error at 1.71 V but not at 1.68 V, and node sets on the bias and bandgap nodes did not help.

With the initial condition the loop bench ran whole at the slow and cold crossing and met its rows (doc/sweeps/crossings.md). At tt (`signoff sim signoff/howvane.toml loop --corner tt_27C_1v80 -j 1 --samples 0`) every count, code, model figure and settling-run figure matched a run of the same tree without it to every digit printed, among them the trim and band counts, the lock point of 0.983156 V, lock_error_ps 8.75931 and power_mw 25.5804. Only the stepped transistor runs moved, by what their numerics allow: drift_up_ps from 34.8459 to 34.8452, vctrl_move_up_mv from 375.448 to 375.451 and step_error_pct from 9.29872 to 9.29862.
