Design review
=============

The plan was reviewed before any circuit was drawn, from the specification and the plan alone, by
reading and by arithmetic on the kit's model cards. Eleven faults were shown (DR1 to DR11), and a
second reading of the plan added three cases (DR12 to DR14). The plan carries every fix below, and
no limit of the specification was eased. The last column names the run that covers each fault, or
the milestone that will bring it where the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - A constant-gm reference gives a pump current that goes as 1/(mu R^2), so Icp x R1 moves by
       +30 % at ss_125C_1v71 and -20 % at ff_n40C_1v89, and with Kvco +-20 % the loop reaches
       4.3 MHz at ss and 2.1 MHz with 54.7 deg at ff.
     - blocker
     - The pump reference forces vdd/2 across a resistor of R1's type, so Icp x R1 is a resistor
       ratio times vdd. Kvco at the lock point is held to +-12 %. Constant-gm stays for the RF
       blocks.
     - pfdcp bench icp_r1_v at every corner, from the pump current it measures and R1 measured
       in the same runs, held by the project's row icp_r1; model bench fc_mhz and pm_deg at
       every corner
   * - DR2
     - At ss with coil Q of 10 and a lossy varactor, a 4 mA core swings only 0.9 to 1.1 V
       differential peak, while the ILFD bench drives with 1.2 V, so the bench overstates the
       divider's range in the loop.
     - major
     - Core current 6 mA, short multi-finger varactor slices, and the swing printed by the VCO
       bench at every corner.
     - vco bench swing_min_v at every corner, held to 1.2 V by a row of the project's own
   * - DR3
     - The band landing error (half a band step plus the count error, more at ss) exceeded what a
       150 MHz band reaches from the preset, and the retry stepped only the trim, so a good ILFD
       ended in cal_fail.
     - major
     - Bands of about 200 MHz with about 65 % overlap at tt, finer counting (DR4), and a retry that
       first steps the band toward the target.
     - vco bench reach_below_min_mhz and reach_above_min_mhz at every corner, held to 60 MHz by the
       project's rows vco_reach_below and vco_reach_above; model bench lock_time_us at every
       corner; logic bench cases retry_band_step and retry_trim
   * - DR4
     - Two counters on both edges of div behind one synchroniser count the same whole periods, so
       the resolution stays one period (1.56 % in a trim window).
     - major
     - Both edges of the 300 MHz div8 tap are counted, each edge with its own counter and window
       synchroniser: 0.78 % in a trim window, 0.39 % in a band window.
     - logic bench case odd_counts
   * - DR5
     - A 2 us lock time-out fired before settling, window alignment and two confirm windows, and
       stepped the trim of a good divider.
     - blocker
     - Time-out 3 us after preset release, budget restated at 6.24 us. DR13 moves it again.
     - model bench lock_time_us at every corner; logic bench cases nominal_tt, nominal_ss and
       nominal_ff
   * - DR6
     - An ILFD that fails to lock free-runs near its trimmed frequency, so a count-only lock test
       declares lock and cal_fail can never be set.
     - blocker
     - The PFD pulses slip when up or dn lasts over 0.5 ns, lock needs two windows with no slip,
       and the band search needs counts that move with the band code.
     - pfd bench slip_1ns and slip_200ps at every corner, held by the project's rows
       pfd_slip_1ns and pfd_slip_200ps; logic bench case cal_fail
   * - DR7
     - At 1.71 V a single-pair follower can't track vctrl over 0.40 to 1.30 V, so the dummy node
       sits 0.25 to 0.35 V off and the static phase error reaches 31 to 88 ps.
     - major
     - Complementary-input follower over 0.3 to 1.4 V, pump overdrives sized at ss_125C_1v71.
     - pfdcp bench, seven points from 0.40 to 1.30 V at every corner and at both crossings;
       the fault cp_dummy_unfollowed
   * - DR8
     - With ref/2 as the logic clock, a stopped reference freezes lock at 1, and a stopped divider
       leaves the last count to be read.
     - major
     - A watchdog clocked by div8 asserts lol when the synchronised ref/2 toggle stops, and a window
       whose done toggle does not return counts zero.
     - logic bench cases stopped_reference and stopped_divider
   * - DR9
     - The first CPU budget filled all of CI's 120 minutes on a 2-core machine.
     - major
     - CI capped at 160 core-minutes, one transistor loop run a corner for lock and the model
       comparison, short calibration runs in the ILFD bench, faults on short benches.
     - cpu_s of every bench run in the CI log, recorded in the README; the whole transistor loop
       would need about 45 minutes a corner, so the loop bench makes the two runs that the
       specification allows
   * - DR10
     - 60 deg held only at tt with an ideal C2. The sampling delay, the varactor and pump load on
       vctrl and the R and MIM corners took the margin to 49 to 54 deg at ss.
     - major
     - Zero and pole at fc/4.5 and 4.5 fc with the vctrl load inside C2, exp(-sT/2) in the model,
       61 deg nominal.
     - model bench pm_deg at every corner, with the load on vctrl measured by AC at the lock
       point (about 1.1 pF, most of it the varactor wells, so C2's plate is 0.23 pF)
   * - DR11
     - Only ref_in was buffered in the PFD, so in lock ref_in leads div at the pins by 60 to
       200 ps.
     - major
     - Identical buffers with equal loads on both inputs, and the static phase error measured from
       the ref_in pin to the div pin.
     - pfdcp bench spe_max_ps at every corner (at most 12.3 ps); pfd bench mismatch_ps and
       switch_mismatch_ps
   * - DR12
     - At ff a VCO that sits 4.5 % high starts the band search outside the divider's locking range.
       The unlocked divider is pulled toward its free-running frequency, the count does not move by
       two edges a band step, and a good trim code is rejected (lock at 8.16 us).
     - major
     - The count-movement test is applied only to the final band and its neighbour, and the ILFD
       bench is to show that the count at every band the search can visit gives the right search
       direction.
     - logic bench case ilfd_unlocked_first_band; ilfd bench direction_errors at every corner,
       held by the project's row ilfd_direction
   * - DR13
     - At the lowest planned bandwidth (2.48 MHz) settling plus window alignment plus two confirm
       windows takes 3.09 us, so the 3 us time-out steps the band of a loop that has settled, and
       lock comes at about 9.6 us on some resets.
     - blocker
     - Default time-out from the worst-case settling at the lowest fc (about 4 us), and no band step
       while a good window awaits confirmation. Lock time is run over starting phase and window
       alignment.
     - model bench lock_time_us at every corner, the worst of eight starting alignments; logic
       bench case low_fc_timeout
   * - DR14
     - The register bus is synchronous to the 75 MHz logic clock, which is made inside the logic
       from ref and has no output, so a host can't know the active edge and its writes can be
       missed.
     - major
     - The logic clock becomes an output port, and the register bus is constrained and tested
       against that port.
     - logic bench case registers_both_phases; the flow's constraints on the bus come with the
       flow, listed in signoff/pending

Review of the first release
---------------------------

The first release, the whole loop on first-cut transistors locking at typical, was reviewed by
reading every leaf, bench and measurement and by running CI on a clean clone. Each finding below
was repaired in the release that adds the logic and the model, and each circuit change has a
failure note in doc/failures/.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - pll_core had one en for bias, VCO and pump, so the trim search could not count the ILFD in
       the loop, and the pump ran during preset (vctrl 0.6 V and 1.07 V at release at tt).
     - major
     - bias_en, vco_en and cp_en ports; preset holds the PFD in reset, and cp_en rises four logic
       cycles before release, so the pump is awake for its first pulse. A bandgap reference in
       lpf replaces the preset divider, whose tap followed vdd (0.81 V at ss_125C_1v71 and 0.89 V
       at ff_n40C_1v89), and holds 0.85 V within 5 mV at the corners and crossings.
     - loop bench preset_hold_mv (row loop_preset_hold) and release_error_mv (row loop_release)
       at every corner; preset bench rows preset_voltage, preset_mismatch and preset_settling; the
       trim count in pll_core with vco_en low
   * - R2
     - At ss models, -40 C and 1.71 V the VCO did not start (0.22 mA, 2.8 mV), because |VTp| plus
       VTn exceeded the supply, and the bias gave 17.3 uA, its poly reference resistor and the
       mobility both rising in the cold. pfdcp read 194.5 ps there, because Newton failed at the
       operating point and the transient operating point ignored the initial vctrl.
     - blocker
     - Low-Vt PMOS pair at 0.35 um and a 60 times tail; an n-diffusion reference resistor (21.1 uA
       cold, 28.7 uA at ff, 125 C, 1.71 V). pfdcp holds vctrl through the operating point with a
       kit transmission gate and fails if vctrl starts off its point. The pump needed no change.
     - vco and bias benches at both crossings (rows vco_*_cold, vco_*_hot, bias_iref_cold,
       bias_iref_hot); pfdcp rows static_phase_error_slow_cold and static_phase_error_fast_hot
   * - R3
     - The vco bench read a decaying kick as 4.553 to 5.515 GHz, so coverage and overlap read as
       met on a dead oscillator.
     - major
     - A frequency is taken only from a tank whose first and last quarter swings both reach 0.3 V
       differential peak and differ by at most 5 %; otherwise the bench fails.
     - tests/test_vco.py (steady, decaying, dead and starting rings); vco bench at every corner
   * - R4
     - vco_core and pll_core had no estimated wire loads, the DC block's bottom plate was missing
       on lsh, and the benches loaded inj with 30 fF against a 60 fF tail gate and its route.
     - major
     - Loads from the floorplan estimate (doc/floorplan.md) in the cells and between blocks; inj
       loaded by a copy of the ILFD tail device and its route in the vco and pfdcp benches.
     - vco, ilfd, pfdcp and loop benches at every corner
   * - R5
     - Open band and trim switch nodes sat at vdd and rode the tanks to about 2.6 and 2.24 V
       across 1.8 V devices.
     - major
     - Open switch nodes held near vdd/2 (trim switches closed at 0.15 V); band switch gates from
       a 0.92 vdd rail.
     - vco and ilfd benches switch_stress_v at every corner (rows vco_switch_stress and
       ilfd_switch_stress, at most 1.89 V)
   * - R6
     - The varactor offsets hung off vdd, so the VCO moved about -680 MHz/V with the supply.
     - major
     - Offsets from a resistor ladder across a low-Vt clamp fed from the bias. The pushing is
       -241 MHz/V at tt, still large; the rest follows the tail current and swing.
     - vco bench pushing_mhz_per_v at every corner (a goal with no bound, reported for the
       ripple jitter)
   * - R7
     - The ilfd bench printed 4.62 and 4.98 GHz whenever they locked, and its 17 ns window read
       a slow beat as lock.
     - major
     - Outward search to the first injection that does not lock, bisected to 10 MHz, inward where
       an edge misses; lock judged on the tank phase over two windows with a drift bound that a
       0.5 MHz beat exceeds.
     - tests/test_ilfd.py (steady phase, 2 MHz and 0.5 MHz beats); ilfd bench at every corner and
       in ten mismatch samples
   * - R8
     - The row icp_r1 read the pump reference times a typed ratio of 10, not the pump.
     - major
     - pfdcp prints icp_r1_v from the pump current it measures at the pins and R1 measured in the
       same runs; the ten-unit mirror holds 2.815 to 2.965 V.
     - pfdcp icp_r1_v at every corner (row icp_r1)
   * - R9
     - The loop bench typed in band 4 and trim 6 from tt, so the ILFD did not lock at ss.
     - major
     - The bench emulates the sequencer's trim and band searches on transistor runs at its corner
       (benches/calibration.py) and fails where the lock point leaves its oscillator fit.
     - loop bench at every corner
   * - R10
     - The transistor run started with vctrl at 1.07 V, so a frequency offset alone passed its
       check; the whole loop needs 21 to 43 minutes a corner to settle.
     - major
     - Two runs stay. The transistor runs start in lock at the settling run's vctrl with the
       corner's codes and step the reference 1 ns each way; vctrl must move with each step and
       more offset must be taken back than the unstepped cycles drift.
     - loop bench at every corner; timing in doc/loop.md
   * - R11
     - power_mw was a plain mean of 1 ns samples while vctrl swung.
     - minor
     - The integral of the supply current over four whole reference cycles in lock.
     - loop bench power_mw at tt (row power)
   * - R12
     - The loop's offsets, the ILFD lock test, pfdcp's zero search and the VCO swing had no
       tests, and ngspice's "failed" lines passed the log check.
     - major
     - The loop calls the tested edge_offsets and lock_error; each measurement has known-answer,
       order and garbled-input tests; the log check catches doAnalyses, "failed" and iteration
       limit lines.
     - make unit
   * - R13
     - Where the faulty pump's charge never changed sign, pfdcp exited with an error, which is no
       catch.
     - major
     - pfdcp prints the bound of its search and says so in its log; the fault entry is restored.
     - [[fault]] cp_dummy_unfollowed; tests/test_pump.py
   * - R14
     - pfdcp drove div from an ideal edge (the TSPC stage gives 242 ps and the PFD read it about
       40 ps late), the pfd bench loaded switch gates the pump no longer drives, the PFD's blind
       zone after reset (0.64 ns at ss) was not measured, div8 had no buffer, and several size
       comments disagreed with the kit.
     - major
     - div_buf on div and div8; pfdcp clocks div through tspc_div2 and div_buf; the pfd bench
       loads each output with the pump's own drivers and measures the blind zone, which a wider
       NAND and arm shorten to 0.53 ns at ss; comments give the kit's values over the corners.
     - pfdcp and pfd benches at every corner (rows pfd_blind_zone, divider_edge,
       divider_tap_edge)
   * - R15
     - No row read the pfd and divider benches, so CI never ran them, nor the slip check of DR6.
     - major
     - Rows of the project's own on every figure that this table cites from them.
     - rows pfd_* and divider_* at every corner
   * - R16
     - The band search compared counts by their middles, which favours the lower code by half an
       edge, and at ss it kept band 2 at the edge of the VCO fit. The plant held the VCO flat past
       its fit and let an unlocked ILFD free-run unpulled, so lock came at 19.2 us.
     - major
     - The band search compares whole counts (the trim search keeps n + 0.5); the plant carries
       the fit across the control window and pulls an unlocked ILFD by Adler's relation.
     - logic bench case nominal_ss; model bench lock_time_us at every corner
   * - R17
     - At ss the calibrated ILFD sat one count above target, and injections at 4.38 and 4.46 GHz
       counted on the wrong side of 256, so the band search would step the wrong way.
     - major
     - ILFD_OFFSET defaults to -1, so the trim aims one edge low.
     - ilfd bench direction_errors at every corner (row ilfd_direction)
   * - R18
     - A retry re-raises preset and counts again after 4 cycles, while vctrl needs up to 0.97 us
       to settle back at ss.
     - major
     - An 80-cycle (1.07 us) wait after preset is raised again.
     - logic bench case retry_band_step; the settling itself is not simulated (the plant presets
       at once)
   * - R19
     - The vctrl load measured by AC at the lock point is 1.1 pF, not the 0.3 pF planned, so C2
       was 2.1 to 2.3 pF and the phase margin 54.6 deg at ss.
     - major
     - C2's plate cut from 1.03 to 0.23 pF.
     - model bench pm_deg at every corner
   * - R20
     - At ss a band window reading one edge more keeps band 3, which locks near 1.2 V where the
       VCO gain halves; fc falls to 1.24 MHz.
     - major
     - None found within the slices (three attempts); stands unmet, out of reach.
     - model bench rows bandwidth_kept_low, bandwidth_kept_high, phase_margin_kept
   * - R21
     - At ss the trim search can keep code 3, where the ILFD locked only to 4.94 GHz.
     - minor
     - VCO buffer sinks doubled to 1.3 mA, 0.33 pF onto the tail gate.
     - ilfd bench rows ilfd_lock_low_kept, ilfd_lock_high_kept at every corner
