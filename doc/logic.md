# Calibration and lock logic

The logic (`rtl/`, top module `howvane_logic`) starts the loop from reset, trims the ILFD, picks
the VCO band, declares lock and watches it. It runs at 75 MHz from a divide-by-two of the
reference, and that clock leaves the block as clk_logic so that the register bus can be timed
against it.

There are three clock domains:

- clk_logic, the reference divided by two, which runs the sequencer, the counting window and the
  register block;
- the rising edges of div8, with their own counter, window synchroniser and the reference
  watchdog;
- the falling edges of div8, with their own counter and window synchroniser.

rst_n clears every flop at once and is released through a two-flop synchroniser in each domain.
Nothing else crosses between domains except through a two-flop synchroniser, apart from the
count words, which are read only after the window has closed and both done toggles have come
back.

## Ports

The architecture names the reference input `ref`, which is a keyword in SystemVerilog, so the
port is called ref_clk.

| port | dir | width | function |
|---|---|---|---|
| ref_clk | in | 1 | 150 MHz reference |
| div8 | in | 1 | 300 MHz divider tap, asynchronous, counted on both edges |
| slip | in | 1 | PFD slip pulses (about 1 ns, shorter near the threshold), asynchronous |
| rst_n | in | 1 | asynchronous reset, released synchronously in each domain |
| clk_logic | out | 1 | 75 MHz logic clock, the timing reference of the register bus |
| addr | in | 4 | register address |
| wdata | in | 8 | write data |
| we | in | 1 | write enable |
| rdata | out | 8 | read data, registered |
| band | out | 3 | VCO band, the frequency rises with the code |
| trim | out | 4 | ILFD trim, the frequency falls as the code rises |
| bias_en | out | 1 | bias on |
| vco_en | out | 1 | VCO on |
| cp_en | out | 1 | pump on, from four logic cycles before preset falls until preset rises |
| preset | out | 1 | holds vctrl at the preset voltage |
| lock | out | 1 | loop locked |
| lol | out | 1 | lock was lost or the reference stopped; held until written to clear |
| cal_done | out | 1 | calibration ended, with lock or with cal_fail |
| cal_fail | out | 1 | no trim code locked; the loop is left open at the preset |

After reset, bias_en, vco_en and cp_en are low, preset is high, band is 4 and trim is 8.

## Register bus

addr, wdata and we are sampled on the rising edge of clk_logic, so a host drives them from the
falling edge and has half a logic cycle (6.7 ns) of setup and of hold. rdata is registered and
shows the register addressed at one rising edge from that edge on. The register block leaves reset
on the second rising edge of clk_logic after rst_n rises, so the bus may be used from the third
rising edge. A transfer issued earlier is lost (doc/failures/logic-bus-after-reset.md).

| addr | name | access | reset | contents |
|---|---|---|---|---|
| 0x0 | STATUS | read, bit 1 write 1 to clear | 0x00 | bit 0 lock, bit 1 lol, bit 2 cal_done, bit 3 cal_fail, bit 4 reference stopped |
| 0x1 | CODES | read | 0x48 | bits 6:4 band, bits 3:0 trim |
| 0x2 | COUNT_LO | read | 0x00 | count of the last window, bits 7:0 |
| 0x3 | COUNT_HI | read | 0x00 | count of the last window, bits 12:8 |
| 0x4 | BIAS_CYCLES | read, write | 16 | bias start-up, logic cycles |
| 0x5 | SETTLE_CYCLES | read, write | 4 | wait after each code change before a search window |
| 0x6 | TRIM_WINDOW | read, write | 16 | trim window, logic cycles |
| 0x7 | TRIM_TARGET | read, write | 128 | trim target, div8 edges |
| 0x8 | ILFD_OFFSET | read, write | 0xFF (-1) | signed offset added to TRIM_TARGET, for the shift between the free-running frequency and the centre of the locking range |
| 0x9 | BAND_WINDOW | read, write | 32 | band and lock window, logic cycles |
| 0xA | BAND_TARGET_LO | read, write | 0x00 | band and lock target, bits 7:0 (256 edges) |
| 0xB | BAND_TARGET_HI | read, write | 0x01 | band and lock target, bits 11:8 |
| 0xC | THRESHOLDS | read, write | 0x42 | bits 3:0 lock tolerance (2 edges), bits 7:4 loss-of-lock threshold (4 edges) |
| 0xD | RETRY | read, write | 0x52 | bits 3:0 least count movement between the final band and its neighbour (2 edges), bits 7:4 wait after preset is raised again, in 16 logic cycles (80 cycles, 1.07 us) |
| 0xE | TIMEOUT_LO | read, write | 0x2C | lock time-out after release, bits 7:0 (300 logic cycles, 4.0 us) |
| 0xF | TIMEOUT_HI | read, write | 0x01 | lock time-out, bits 11:8 |

A write to CODES, COUNT_LO or COUNT_HI is ignored. The settings take effect at their next use, so
a host that changes them does so before the step that reads them. The defaults are in
`rtl/howvane_pkg.sv`.

## Edge counter

div8 is counted on both edges, 600 M edges a second in lock. The counting window is a level from
clk_logic. Each edge has its own two-flop synchroniser of that level and its own 12-bit
saturating counter. Both counters restart at the window's first synchronised edge and stop at its
last. Since the two synchronisers sample half a div8 period apart, the two counts differ by one
whenever the window holds a fraction of a div8 period, and their sum resolves one edge (0.78 % of
a 16-cycle trim window, 0.39 % of a 32-cycle band window).

When its synchronised window falls, each counter toggles its done flag, which returns to
clk_logic through a synchroniser. The window engine adds the two counts once both done flags have
toggled, which takes three logic cycles at 300 MHz. If either has not toggled within four logic
cycles, the window counts zero, so a stopped divider cannot leave the last count standing.

## Sequence

1. Bias start-up. bias_en rises in the first logic cycle after reset and the sequencer waits
   BIAS_CYCLES.
2. Trim search, with the VCO off and preset high. The ILFD free-runs, and the search is a 4-bit
   successive approximation on TRIM_TARGET + ILFD_OFFSET. A count n is compared by its middle,
   n + 0.5, so a count equal to the target reads as high. A trial bit is kept when the count reads
   high, because the frequency falls as the trim code rises. One more window is then counted on
   the neighbour of the last trial toward the target (none beyond code 15), and of the two codes
   the one whose count middle lies nearer the target is kept. Counts of t and t - 1 tie by their
   middles, and the code that reads the target t is then kept, because with a code step of about
   1.3 edges it is the nearer code in most cases. On any other tie the last trial is kept.
3. Band search, with the VCO on and preset high. A 3-bit successive approximation on
   BAND_TARGET keeps a trial bit when the count reads low, then one window is counted on the
   neighbour of the last trial toward the target (or the band below, from band 7). Only these
   last two counts are tested for movement. If they differ by less than the RETRY movement (two
   edges), the ILFD is taken as unlocked, and the next trim candidate is tried with the band
   search repeated. Otherwise the band whose whole count lies nearer the target is kept, and the
   last trial on a tie. The gated counter's count has no bias (its mean is the window times the
   edge rate), so the middle of a count would favour the lower band by half an edge
   (doc/failures/logic-band-middle-bias.md).
4. Release. cp_en rises as soon as the band is chosen, and preset falls four logic cycles
   (53 ns) later. The pump's current sources take 10 to 16 ns to come up after cp_en rises, and
   preset holds the PFD in reset, so the pump is awake for its first pulse and moves nothing while
   it waits. From the release, 32-cycle windows follow each other with no settling gap. Lock is
   declared after two successive windows within two edges of 256 that hold no slip.
5. Locked. A window four or more edges off 256, or slips in two successive windows, clears lock,
   sets lol and returns to the lock windows of step 4 with the time-out restarted. preset stays
   low and the pump on. Band and trim are found once, after reset release, and are not tracked.
   A large temperature change after calibration can move 4.8 GHz out of the kept band, which sets
   lol and interrupts the clock until the time-out's band step relocks. A reset recalibrates.

The time-out counts logic cycles from release. It acts only at the end of a window that is not
good, so a loop that settles just before the time-out is still confirmed by its next window. When
it acts, the band steps once toward the target (down when the last count read high), preset is
raised and cp_en falls on the same edge, and the sequencer waits the RETRY preset time before
counting one band window and releasing again, with cp_en four cycles ahead as in step 4. If that
also times out, the trim steps through its candidates (+1, -1, +2, -2 from the searched code,
skipping codes outside 0 to 15), each with a new band search after the preset wait. When no
candidate is left, cal_fail and cal_done are set, preset is held high and cp_en low.

The slip input clocks a catch flop, so a 1 ns pulse is never missed between logic edges. The
catch flop is read through a two-flop synchroniser, because a runt near the PFD's 0.5 ns threshold
can leave it metastable, and is cleared by a handshake from clk_logic.

The reference watchdog runs on div8. It synchronises clk_logic and asserts its flag when clk_logic
has not toggled for eight div8 cycles. The flag reaches lock and lol directly, since the logic
clock stops with the reference. When the reference returns, the sequencer sees the flag through a
synchroniser, latches lol, and acknowledges. A locked loop then reacquires from the lock windows
of step 4.

## Timing

The sequencer's steps in logic cycles (13.3 ns), against the architecture's budget. A search
window costs its settle time, one cycle to start, the window and three or four cycles for the
done handshake. The release time is from the bench's tt run, where the handshake took four cycles.
The pump's lead is the localparam PUMP_LEAD in the sequencer.

| step | budget (us) | RTL (cycles) | RTL (us) |
|---|---|---|---|
| reset release through the synchronisers | | 4 | 0.05 |
| bias | 0.21 | 16 | 0.21 |
| trim search, 5 windows of 4 + 1 + 16 + 4 | 1.33 | 125 | 1.67 |
| band search, 4 windows of 4 + 1 + 32 + 4 | 1.92 | 164 | 2.19 |
| pump wake, cp_en ahead of preset | | 4 | 0.05 |
| release after reset | 3.46 | 312 | 4.16 |
| lock windows after release, 37 cycles each | | 37 | 0.49 |
| time-out after release | | 300 | 4.00 |
| preset wait before a retry | | 80 | 1.07 |

The reset synchronisers, the start cycle and handshake of every window and the pump's wake put the
release 0.70 us later than the budget. Lock still comes inside the budget's 6.24 us at tt, because the plant
settles within one to three windows of release there.

Lock time from reset release to lock, the worst of eight starting phases and window alignments,
from `signoff sim signoff/howvane.toml logic` (the bench has no corners). These are model figures:
the RTL in Icarus around the model's plant with the parameter set named, the corner sets fitted by
the model bench at their corners.

| parameter set | worst lock (us) | codes at lock |
|---|---|---|
| corner_tt.json | 6.13 (5.64 in seven alignments) | band 2, trim 7 |
| corner_ss.json | 5.64 | band 3, trim 2 or 3 |
| corner_ff.json | 5.64 | band 2, trim 12 or 13 |
| logic_low_fc.json (tt at fc 2.48 MHz, bands 35 MHz low) | 5.64 | band 3, trim 7 |

The pump's lead moves every release 53 ns later. At tt it also costs one alignment of eight a
window, because the window after the first one then holds a cycle slip of the pull-in, where it did
not with the release four cycles earlier (5.59 us with cp_en raised at the release).

## Testbench

`tb/run.py` builds the RTL in Icarus and runs the cases under cocotb, closing each loop around the
model's phase-domain plant (`model/plant.py`), one reference period at a time. Each period the
bench reads the controls, advances the plant, and plays back the reference edges, div8 toggles and
slip pulses that the plant gives at their times inside the period. No equation of the model is
repeated in the bench or in the RTL. The parameter sets are the model's corner sets and the
bench's own sets in `tests/cases/logic_*.json`. The cases that need a set structure of their own
(a band that cannot reach the target, an ILFD that locks at no trim code) start from
`logic_nominal.json`, the architecture's nominal figures, so that a new fit at a corner cannot move
them off their purpose. The others start from a corner set.

The bench prints each case's verdict, `failures` (failed checks over all cases) and
`unknown_outputs` (outputs that are X or Z in the reset test, which looks with reset asserted and
no clocks, with reset asserted and both clocks running, and after release). It exits non-zero only
when a simulation cannot run.

| case | parameter set | checks |
|---|---|---|
| nominal_tt, nominal_ss, nominal_ff | corner set | eight alignments: lock within 8 us, no retry, trim and band next to the nearest codes, ILFD locked, vctrl within 0.25 V of the preset, lock held over eight windows |
| ilfd_unlocked_first_band | logic_ff_vco_high.json | ILFD unlocked at the first band trial, lock within 8 us with the searched trim |
| low_fc_timeout | logic_low_fc.json | eight alignments with no retry; then the time-out set to fall between the first good window and its confirmation, with no band step |
| registers_both_phases | corner_tt.json | reset values, writes and reads of every register with reset released in both reference phases, lock afterwards, status, codes and count |
| odd_counts | corner_tt.json | every window's count within two of the div8 edges that the bench delivered, the two edge counters within one of each other, and at least one odd count |
| retry_band_step | logic_retry_band.json | one band step down after the 4 us time-out, preset held for its wait and one window, then lock with the same trim |
| retry_trim | logic_retry_trim.json | no count movement at the searched trim, lock at trim +1 |
| cal_fail | logic_cal_fail.json | five trim candidates, cal_fail and cal_done, preset high, cp_en low, no lock |
| lol_frequency_jump | corner_tt.json | lol within three windows of a 150 MHz jump, relock in a lower band, lol held until written |
| lol_slips | corner_tt.json | one slip keeps lock, 0.3 ns slips in successive windows set lol, relock |
| stopped_reference | corner_tt.json | lol within eight reference periods, held after the reference returns, relock |
| stopped_divider | corner_tt.json | lol within two windows, a zero count, no lock while stopped, relock |
| reset_during_calibration | corner_tt.json | reset values at once during the band search, lock after the second release with no retry |

Every run of every case also checks the order of cp_en and preset. cp_en must rise exactly
PUMP_LEAD cycles before every release, which the bench reads from the RTL, and that lead must
exceed the pump's 16 ns wake. cp_en must rise at no other time, so never while a search runs,
and preset and the codes must hold still between its rise and the release. It must fall with
every raise of preset. Planted in a copy, cp_en raised on the edge of the release and a lead of one
cycle (13 ns) failed 102 and 52 checks over every case (`python3 tb/run.py`).

The logic fault (`tests/faults/sar_keeps_bit.patch`) makes the band search keep every trial bit.
Applied to a copy with `patch -p1`, it gave 44 failed checks over every case (`python3 tb/run.py`),
against 0 without it.
