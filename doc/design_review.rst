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
     - bias bench icp_r1_v at every corner, held by the project's row icp_r1; the pump's own
       mirror error is listed in signoff/pending; model bench fc_mhz and pm_deg at every corner
       (milestone 2)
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
       project's rows vco_reach_below and vco_reach_above; model lock_time_us and
       the logic bench retry case (milestone 2)
   * - DR4
     - Two counters on both edges of div behind one synchroniser count the same whole periods, so
       the resolution stays one period (1.56 % in a trim window).
     - major
     - Both edges of the 300 MHz div8 tap are counted, each edge with its own counter and window
       synchroniser: 0.78 % in a trim window, 0.39 % in a band window.
     - logic bench odd-count case (milestone 2)
   * - DR5
     - A 2 us lock time-out fired before settling, window alignment and two confirm windows, and
       stepped the trim of a good divider.
     - blocker
     - Time-out 3 us after preset release, budget restated at 6.24 us. DR13 moves it again.
     - model lock_time_us at every corner; logic bench nominal case (milestone 2)
   * - DR6
     - An ILFD that fails to lock free-runs near its trimmed frequency, so a count-only lock test
       declares lock and cal_fail can never be set.
     - blocker
     - The PFD pulses slip when up or dn lasts over 0.5 ns, lock needs two windows with no slip,
       and the band search needs counts that move with the band code.
     - pfd bench slip_1ns and slip_200ps at every corner (slip is high for a 1 ns offset and low
       for 0.2 ns); logic bench cal-fail case (milestone 2)
   * - DR7
     - At 1.71 V a single-pair follower can't track vctrl over 0.40 to 1.30 V, so the dummy node
       sits 0.25 to 0.35 V off and the static phase error reaches 31 to 88 ps.
     - major
     - Complementary-input follower over 0.3 to 1.4 V, pump overdrives sized at ss_125C_1v71.
     - pfdcp bench, seven points from 0.40 to 1.30 V at every corner; the fault
       cp_dummy_unfollowed (held back until pfdcp reports a charge with no zero, see
       signoff/pending)
   * - DR8
     - With ref/2 as the logic clock, a stopped reference freezes lock at 1, and a stopped divider
       leaves the last count to be read.
     - major
     - A watchdog clocked by div8 asserts lol when the synchronised ref/2 toggle stops, and a window
       whose done toggle does not return counts zero.
     - logic bench stopped-reference and stopped-divider cases (milestone 2)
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
     - model pm_deg at every corner (milestone 2)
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
     - not built yet: sequencer, logic bench and ILFD bench band-direction check (milestone 2),
       listed in signoff/pending
   * - DR13
     - At the lowest planned bandwidth (2.48 MHz) settling plus window alignment plus two confirm
       windows takes 3.09 us, so the 3 us time-out steps the band of a loop that has settled, and
       lock comes at about 9.6 us on some resets.
     - blocker
     - Default time-out from the worst-case settling at the lowest fc (about 4 us), and no band step
       while a good window awaits confirmation. Lock time is run over starting phase and window
       alignment.
     - not built yet: sequencer and model lock_time_us sweep (milestone 2), listed in
       signoff/pending
   * - DR14
     - The register bus is synchronous to the 75 MHz logic clock, which is made inside the logic
       from ref and has no output, so a host can't know the active edge and its writes can be
       missed.
     - major
     - The logic clock becomes an output port, and the register bus is constrained and tested
       against that port.
     - not built yet: logic port table, flow constraints and logic bench (milestone 2), listed in
       signoff/pending
