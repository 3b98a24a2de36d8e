# ILFD and its buffers

The first divider is an LC divide-by-two injected at the tail, with shunt peaking at the tail node
after H. Wu and A. Hajimiri, "A 19GHz 0.5mW 0.35um CMOS Frequency Divider with Shunt-Peaking
Locking-Range Enhancement", ISSCC 2001. The core (`analog/ilfd_core.spice`) is an NMOS
cross-coupled pair, 288 um per side at L = 0.15 um, on a 60 um tail whose gate is the injection
input. The tank is a 3.0 nH centre-tapped coil (`analog/coil_ilfd.spice`) with its tap at vdd,
0.9 pF of fixed MIM, a 4-bit binary MIM trim bank with NMOS switches and a 1 k differential
damping resistor. The switch nodes are held at vdd/2 while open and at 0.15 V while closed. A
3.2 pF MIM block runs from the tail node to lsh, and a 3.0 nH coil (`analog/coil_shunt.spice`)
runs from lsh to vss. Together they cancel the tail node's capacitance
at 4.8 GHz, so more of the injected current reaches the pair.

The VCO buffer (`analog/vco_buf.spice`) takes both tank sides through 0.15 pF into matched NMOS
source followers of 1.3 mA each. One follower drives the tail gate through 0.33 pF, and the other
drives an equal dummy load. The tail gate's DC level comes from a replica of four tail fingers fed
with 100 uA from iref, through 4.5 k, so the tail idles at 48/4 times that current. The ILFD buffer
(`analog/ilfd_buf.spice`) AC-couples outp into an NMOS preamplifier with a resistor load, then into
an inverter biased at its own threshold, and two more inverters drive the first TSPC clock. outn
carries a capacitor equal to the preamplifier's load on outp.

## Ports

| cell | port | direction | function |
|---|---|---|---|
| vco_buf | vdd, vss | supply | 1.8 V supply and ground |
| vco_buf | inp, inn | in | from the VCO tank, AC coupled inside, any common mode |
| vco_buf | iref | in | 25 uA sunk by the bias cell (iref1) from a diode-connected PMOS |
| vco_buf | inj | out | 4.8 GHz on the replica bias, to the ILFD tail gate |
| ilfd_core | vdd, vss | supply | 1.8 V supply and ground |
| ilfd_core | inj | in | tail gate, from vco_buf |
| ilfd_core | trim0 to trim3 | in | trim code, LSB first; the frequency falls as the code rises |
| ilfd_core | outp, outn | out | the tank, 2.4 GHz, to coil_ilfd a and b and to ilfd_buf |
| ilfd_core | lsh | | DC-blocked tail node, to coil_shunt a |
| coil_ilfd | a, b, ct | | coil ends and centre tap (to vdd); its substrate is the global node 0 |
| coil_shunt | a, b | | a to lsh, b to vss; its substrate is the global node 0 |
| ilfd_buf | vdd, vss | supply | 1.8 V supply and ground |
| ilfd_buf | inp, inn | in | from the ILFD tank; inp is AC coupled into the buffer, inn only carries a balancing 20 fF |
| ilfd_buf | out | out | CMOS 2.4 GHz into the first tspc_div2 clk; its 5 fF route is placed by pll_core and the benches |

## Design notes

- The locking range goes as the injected current over the oscillation current and as 1/Q. With
  the coil alone the tank Q was 10 to 12 and the range about 3 % either side of centre. The 1 k
  damping resistor brings the Q near 7, which costs free-running swing: 0.2 to 0.29 V differential
  peak over the codes at tt, and down to 0.1 V at code 15 at ss and -40 C. In lock at 4.8 GHz
  the swing is 0.74 V at tt (code 7). The ILFD buffer switches rail to rail on either.
- The ILFD buffer opens with an NMOS stage because an inverter biased at its threshold needs
  Vtn + |Vtp|, about 2 V with ss models at -40 C. The preamplifier's gain of about 4 at 2.4 GHz
  lets the self-biased inverter work on its input there. The preamplifier's resistor load slows
  its rising edges, and the second inverter's wider NMOS brings the duty cycle back to 49 to 53 %
  over the corners.
- In lock at tt the tail gate carries 0.28 V of 4.8 GHz on 0.84 V of bias, and the ILFD core and
  buffer draw 3.0 mA. The follower's sink, not the coupling capacitor, limits that amplitude,
  because the follower's downswing into 0.33 pF in series with the gate needs about 1 mA at
  4.8 GHz. With 0.65 mA sinks, 0.49 pF of coupling gave the same lock edges at ss as 0.33 pF
  (see the failure note on the trim neighbour).
- The tail node holds 0.39 pF at 4.8 GHz at tt (0.45 pF at ss, 0.31 pF at ff), most of it the
  pairs' gate capacitance, beside 31 mS of pair conductance. The 3.2 pF block and the 3.0 nH coil
  resonate 0.41 pF at 4.8 GHz. An AC run of the tail node at the calibrated code, with the coil in
  place, shows the susceptance crossing zero at 4.76 GHz at tt, 4.43 GHz at ss and about 5.3 GHz
  at ff. Because the pair conductance dominates, the gain is modest: the locking range at tt is
  12.0 % of centre with the coil (578 MHz) and 10.3 % with lsh left open (500 MHz). These AC
  figures predate the 27 fF bottom plate of the DC block on lsh, which lowers the series branch's
  resonance by about 4 %. With the plate in place, a 2.6 or 2.2 nH coil did not make 4.60 GHz lock
  at ss (code 1), nor 5.08 GHz, so the coil stays at 3.0 nH.
- The common-mode inductance of coil_ilfd sets how much of the pairs' gate capacitance the tail
  node sees. The model couples its halves by 0.7, as in a symmetric spiral. With a coupling of 0.5
  the tail node held only 30 fF with 96 um pairs, and no coil of 2 to 4 nH could resonate it.
- A high trim bit closes its switch. Each switch node is pulled through 51 k to a level for its
  bit, which a small inverter sets to vmid (vdd/2) while the bit is low and to vlow (0.15 V) while
  it is high. vmid and vlow come from a 0.62 M ladder off vdd with 0.2 pF on each. In lock an open
  switch's nodes swing from about 0.6 to 1.2 V and a closed switch's from 0.12 to 0.17 V, so the
  largest voltage across two terminals of a trim switch is a closed gate to its body, vdd.
- ilfd_core carries no estimated wire loads, because the benches simulate its extraction (Layout,
  below). The inj and clk2g4 routes (10 and 5 fF) are placed by pll_core and by the benches, not by
  the cells.
- The trim search reads the free-running frequency, and twice that frequency lies within 0.2 % of
  the middle of the locking range at every corner. Away from lock the divider is pulled harder
  from above its free-running frequency than from below. At ss, with code 1 one count above the
  target, injections at 4.38 and 4.46 GHz left the output at 2.407 and 2.401 GHz, which count 256,
  so the band search would have stepped the wrong way there. The trim target therefore carries an offset of
  -1 count (127), and the calibrated frequency lands a little below 2.4 GHz.
- A count of n means an output frequency of n to n + 1 counts (18.75 MHz each). The search
  compares codes by the middle of their counts. On a tie of t and t - 1 it keeps the code that
  reads t, and on any other tie the last trial.
- The VCO buffer is AC coupled at both its inputs and its output, so it works at any tank common
  mode. Its follower gates sit near 1.4 V, and the sinks are L = 0.3 um so that their copy holds
  at the followers' source voltage. At 1.3 mA a follower's source sits 60 to 90 mV lower than it
  did at 0.65 mA, at 0.38 to 0.46 V at rest with ss, ss at -40 C and ff models (an operating point
  of vco_buf and the bias cell alone, outside the project's benches). The buffer draws about
  1.3 mA more than with 0.65 mA sinks, and the loop bench at tt (`signoff sim
  signoff/howvane.toml loop --corner tt_27C_1v80 -j 1 --samples 0`) reads 28.89 mW against at most
  36 mW.
- The feed resistors (4.5 k on the tail gate, 13 k on the follower gates, 22 k on the buffer's
  inverter) are small enough that the bias points settle within 12 ns of the VCO starting. The tail
  gate's feed follows its coupling capacitor: with 0.33 pF and 9 k the lock check read a phase drift
  of 0.0015 cycles even at 4.8 GHz.
- The tail gate presents about 60 fF to inj (48 fF of gate capacitance at the operating point,
  and its drain capacitance to a node that moves). Benches that stand in for the ILFD should load
  inj with that much.

## Results

The ilfd bench is the plain deck benches/decks/ilfd_divider.sp, whose .param lines carry the trim
code, the drive swing, the injection frequency, the time step and the stop time. benches/ilfd.py sets
them for each run, runs the searches below and measures the tables. The deck drives vco_buf from a
differential sine source at vdd/2 with 1.2 V differential peak through 150 ohm per side, with the
bias cell supplying iref. inj carries its 10 fF route, and ilfd_buf drives its 5 fF route and two
TSPC stages as in the chain. A 70 fC current pulse across the ILFD tank starts each run, and the
time step is 1/50 of the fastest cycle.

The bench first emulates the trim search with the VCO off, as the sequencer runs it: free-running
windows (8 ns to settle, 8 ns measured) counted as floor(f / 18.75 MHz) against 127, a 4-bit
successive approximation whose last trial (bit 0 set) is weighed against its neighbour toward the
target, and the tie rule of the sequencer (Calibration logic, Sequence). At the chosen code it runs
the injection at 4.8 GHz and then at each row edge. From an edge that locks it steps outward by 80 MHz to the first injection
that does not lock and bisects to 10 MHz. From an edge that does not lock it steps inward toward
4.8 GHz, so the figure shows the miss. lock_low_ghz and lock_high_ghz are the last locked
injections.

A run counts as locked when, after 10 ns, the tank's phase against half the injection holds a full
count of cycles in each of two 4 ns windows, stays within 0.02 cycles inside each, and the two
window means differ by at most 0.0015 cycles. A beat of 0.5 MHz moves them by 0.002 cycles, so it
reads as unlocked. Near an edge a locked run settles slowly, and it can be judged unlocked, so a
printed edge can sit up to one 10 MHz step inside the true one but never outside it. Locked runs
away from the edges drift by 0.0001 to 0.0006 cycles between the windows.

For the band search's direction (design review DR12), the bench takes points 80 MHz apart from
4.38 to 5.22 GHz: the search's coarse points outward from the row edges and two steps inward from
each. The output is counted as a 32-cycle band window counts it, floor(f / 9.375 MHz) against 256.
Points between the searched edges are locked, and the points that the search ran keep their runs.
Each remaining point gets a 12 ns run whose output is averaged over whole beats after 4 ns (the
beats there are faster than 100 MHz). direction_errors counts the points whose count lies on the
wrong side of 256. switch_stress_v is the largest voltage between two terminals (drain, gate,
source, body) of any trim switch after settling, over every injected run, which includes the
search's outermost injections, and every free-running window of the trim search.

A real trim window reads floor(f / 18.75 MHz) or one count more, depending on its phase against the
divider, so the search can keep a code that the emulation does not pick. The bench therefore also
runs the search over every choice of the two counts for each code that it visits (one count per code
within one search) and collects every code that a search keeps. The lock edges are searched at each
of them, and lock_low_kept_ghz and lock_high_kept_ghz are the highest lower edge and the lowest upper
edge, with their codes in lock_low_kept_code and lock_high_kept_code. A mismatch sample searches the
edges at the emulated code alone.

The figures below come from the extracted core, with `signoff sim signoff/howvane.toml ilfd --corner
CORNER -j 1`: at tt the nominal run of the mismatch command below, at ss and ff with `--samples 0`.
lock_low_kept_ghz and lock_high_kept_ghz are the worst over the codes that the search can keep,
which are listed under Trim codes the search can keep.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | row |
|---|---|---|---|---|
| lock_low_ghz, emulated code | 4.45 | 4.53 | 4.41 | at most 4.62 |
| lock_high_ghz, emulated code | 5.07 | 5.04 | 5.11 | at least 4.98 |
| lock_low_kept_ghz | 4.45 | 4.53 | 4.41 | at most 4.62 (project row) |
| margin below (MHz) | 170 | 90 | 210 | |
| lock_high_kept_ghz | 5.07 | 4.99 | 5.11 | at least 4.98 (project row) |
| margin above (MHz) | 90 | 10 | 130 | |
| switch_stress_v | 1.80 | 1.71 | 1.89 | at most 1.89 (project row) |
| direction_errors | 0 | 0 | 0 | at most 0 (project row) |
| trim_code | 7 | 2 | 12 | |
| f_free_ghz | 2.3778 | 2.3933 | 2.3788 | |
| current_ma | 3.01 | 2.48 | 3.63 | |
| CPU time (s) | 111 | 158 | 130 | |

The first injection that did not lock lay 10 MHz beyond each printed edge. At the ends of the
reach the counts stayed on their own side of 256, and came nearest to it there: 249 at 4.38 GHz
and 259 at 5.22 GHz at tt, 253 and 259 at ss, and 247 and 260 at ff. switch_stress_v is a closed
switch's gate to its body, vdd, at every corner. The largest of the other terminal pairs at ff is
1.78 V, a closed switch's gate to its drain (bit 3, injected at 4.98 GHz), which dips to 0.11 V.

current_ma is the ILFD core and buffer supply in lock at 4.8 GHz. It is over the plan's 2.7 mA at
tt and ff, since the larger injection on the tail gate raises the tail's mean current. The buffer
output has a duty cycle of 50.5, 52.7 and 49.4 % in lock at 4.8 GHz.

Under the 10 fixed-seed mismatch samples at tt (`signoff sim signoff/howvane.toml ilfd --corner
tt_27C_1v80 -j 2 --samples 10`), six samples chose trim code 6 and four code 7. lock_low_ghz ran
from 4.44 to 4.52 GHz (100 MHz or more below 4.62) and lock_high_ghz from 5.06 to 5.12 GHz
(80 MHz or more above 4.98). current_ma ran from 2.57 to 3.25 mA, and each sample took 89 to
102 s of CPU time.

![Tank phase against the injection at tt_27C_1v80, trim code 7](plots/ilfd_lock.png)

The plot is from `signoff sim signoff/howvane.toml ilfd -j 1 --samples 0 --corner tt_27C_1v80` on
the extracted core, with PLOT_DIR set (lock edges 4.45 and 5.07 GHz). Inside the edges the phase settles within
a few ns. One step outside, the phase holds almost still for several ns before it slips, the slow
beat that a single window can mistake for lock.

### Trim codes the search can keep

We ran `signoff sim signoff/howvane.toml ilfd --corner CORNER -j 1 --samples 0` on the extracted core at
the three corners and at the two crossings (`--corner ss_125C_1v71 --at temp=-40` and `--corner
ff_n40C_1v89 --at temp=125 --at vdd=1.71`). A window's two counts are given for each code near the
target.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| emulated trim_code | 7 | 2 | 12 | 2 | 11 |
| codes kept | 7 | 2, 3 | 12 | 2, 3 | 11, 12 |
| counts near the target | 6: 128/129, 7: 126/127, 8: 125/126 | 2: 127/128, 3: 126/127 | 11: 128/129, 12: 126/127 | 2: 127/128, 3: 126/127 | 11: 127/128, 12: 126/127 |
| lock edges (GHz) | 7: 4.45 to 5.07 | 2: 4.53 to 5.04, 3: 4.48 to 4.99 | 12: 4.41 to 5.11 | 2: 4.48 to 5.11, 3: 4.43 to 5.06 | 11: 4.51 to 5.08, 12: 4.46 to 5.04 |
| lock_low_kept_ghz | 4.45 | 4.53 | 4.41 | 4.48 | 4.51 |
| lock_high_kept_ghz | 5.07 | 4.99 | 5.11 | 5.06 | 5.04 |
| CPU time (s) | 111 | 158 | 130 | 214 | 211 |

At ss_125C_1v71 code 2 runs free at 2.3933 GHz (127.64 counts) and code 3 at 2.3666 GHz (126.22
counts), so the sequencer keeps code 3 when code 3 reads 127. Code 3 sets the upper edge there, with
10 MHz to spare. At the slow and cold crossing the free-running windows read 2.3925 GHz at code 2, and
at the fast and hot crossing code 11 (2.3946 GHz) sits near a count boundary as well. Both crossings
ran the direction check at their emulated code with no error (253 and 262 at the ends of the reach
when slow and cold, 252 and 260 when fast and hot), and switch_stress_v read 1.71 V at both.

Where a second code is kept, its lock search adds 11 or 12 injected runs. At ss on the released VCO
buffer it took 80 CPU-s of the bench's 167 s, where the bench with the emulated code alone took 87 s on
the same machine. Where one code is kept the bench runs the same simulations as before, apart from
free-running windows on codes that only another choice of counts visits (codes 13 and 14 at ff, about
4 CPU-s each).

### Run time

A corner with one code kept costs about 20 ngspice runs: four to six free-running windows of 16 ns,
11 or 12 injected runs of 18.25 ns and two to four pulled runs of 12 ns, all at 50 steps a cycle, plus about 1.4 s
of parsing and operating point for each. The injected runs take three quarters of the CPU time.

We ran the bench on the extracted core, with the earlier VCO buffer, before and after its move to the plain deck, with `signoff
sim signoff/howvane.toml ilfd --corner CORNER --samples 0` at the three corners and at the two
crossings (next section), and with `--samples 2` at tt for the first two mismatch samples. Both
gave the same figures in every run, down to the printed digits of f_free_ghz and current_ma:

| run | trim_code | lock_low_ghz | lock_high_ghz | direction_errors | switch_stress_v | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 7 | 4.50 | 5.02 | 0 | 1.80 | 160 | 272 |
| tt, sample 1 | 6 | 4.56 | 5.05 | 0 | 1.80 | 162 | 258 |
| tt, sample 2 | 6 | 4.58 | 5.02 | 0 | 1.80 | 141 | 276 |
| ss_125C_1v71 | 2 | 4.58 | 4.99 | 0 | 1.71 | 152 | 247 |
| ff_n40C_1v89 | 12 | 4.47 | 5.05 | 0 | 1.89 | 188 | 304 |
| ss models, -40 C, 1.71 V | 2 | 4.55 | 5.05 | 0 | 1.71 | 209 | 298 |
| ff models, 125 C, 1.71 V | 11 | 4.55 | 5.03 | 0 | 1.71 | 243 | 270 |

The runs before the move came first, while the machine's load average rose from 1 to 6, and the
runs after it ran at a load of 5 to 6. Run again side by side at ss_125C_1v71, the two versions
took 261 and 262 s, where the first run before the move had taken 152 s. The bench does the same
simulation work as before, so its CPU time is unchanged, and the differences in the table come
from the load.

Three cheaper schemes were tried and left out, since each changed the figures:

- A shorter settle. Opening the windows earlier in the 79 injected runs above changed 2 verdicts at
  9.5 ns, 4 at 9 ns and 13 at 8 ns. At 4.55 GHz, the last locked point at both crossings, the phase
  still moves by 0.0014 to 0.0015 cycles between the windows at 10 ns, against the bound of 0.0015.
- Runs started from a neighbouring run's state, from an ngspice snapshot with the injection
  stepped and its phase kept. From a locked state the divider holds lock further out than it
  acquires it from a start: at tt, 4.48 GHz stayed locked from the state at 4.50 GHz, while a run
  started at 4.48 GHz beat at 65 MHz, so lock_low_ghz moved from 4.50 to 4.48 GHz. At
  ss_125C_1v71 the resumed runs read 4.62 to 4.79 GHz as unlocked, for a cause we did not find.
- The coarse points alone run in one deck, each injection stepping on from the one before. The
  other steps of the search cannot be planned ahead, so it saved nothing (162 against 160 s at tt).

The lock rows therefore keep measuring lock acquired from a start, the case of the band search,
and the hold-in range beyond it is not a row.

Only the lock edges are judged on the mismatch samples, so a sample run (SIGNOFF_SEED set) makes
the trim search, the run at 4.8 GHz and the edge search, and leaves out the two to four pulled runs
of the direction check. It prints neither direction_errors nor switch_stress_v, which are judged
at the corners alone. With `--samples 2` at tt the first two samples gave the same figures as in
the CI run of the tree before the change (4.56 and 5.05 GHz at code 6, and 4.58 and 5.02 GHz at
code 6) in 156 and 180 CPU-s, against 230 and 228 CPU-s there with four pulled runs each. The
nominal run, which does the same work as before, took 188 CPU-s beside them against 227 CPU-s in
CI, so the load accounts for about half of the difference. In CI the four pulled runs took 18 and
19 % of the two samples' ngspice time.

## Crossings

Once, outside CI, we ran the bench on the extracted core at the two crossings of the operating
window that signoff reaches: slow and cold (`signoff sim signoff/howvane.toml ilfd --corner
ss_125C_1v71 --at temp=-40 -j 1 --samples 0`) and fast and hot at low supply (`--corner
ff_n40C_1v89 --at temp=125 --at vdd=1.71`). The first ILFD buffer stopped switching at the first of
these (see the failure note on the buffer in the cold).

| figure | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|
| trim_code | 2 | 11 |
| f_free_ghz | 2.3925 | 2.3946 |
| lock_low_ghz | 4.48 | 4.51 |
| lock_high_ghz | 5.11 | 5.08 |
| codes kept | 2, 3 | 11, 12 |
| lock_low_kept_ghz | 4.48 (code 2) | 4.51 (code 11) |
| lock_high_kept_ghz | 5.06 (code 3) | 5.04 (code 12) |
| switch_stress_v | 1.71 | 1.71 |
| direction_errors | 0 | 0 |
| current_ma | 2.64 | 3.10 |
| buffer duty cycle | 49.9 % | 51.7 % |

Every point from 4.38 to 5.22 GHz counts on its own side of 256 at both (253 and 262 nearest when
slow and cold, 252 and 260 when fast and hot). In an earlier run on the schematics, at slow and cold
the ILFD core idled at 1.01 mA with the VCO off (1.31 mA at ss_125C_1v71 and 1.34 mA at tt), and the
free-running tank swung 0.14 to 0.18 V peak over the codes that the search visits, on which the
buffer switches.

`make crossings` ran the bench again at both crossings on this release's cells (tree 253f8e7,
extracted core), and every figure that it prints matched the table (Sweep: crossings). It also runs
the bench at the passive crossings, ss models with low R and C at 125 C and 1.71 V and ff models
with high R and C at -40 C and 1.89 V, from a configuration of its own that adds those corners. The
ILFD met every row at both:

| figure | ss, low R and C, 125 C, 1.71 V | ff, high R and C, -40 C, 1.89 V |
|---|---|---|
| trim_code | 11 | 3 |
| f_free_ghz | 2.3926 | 2.3800 |
| lock_low_ghz | 4.50 | 4.48 |
| lock_high_ghz | 5.06 | 5.07 |
| lock_low_kept_ghz | 4.50 (code 11) | 4.48 (code 3) |
| lock_high_kept_ghz | 5.02 (code 12) | 5.07 (code 3) |
| switch_stress_v | 1.71 | 1.89 |
| direction_errors | 0 | 0 |
| current_ma | 2.81 | 3.12 |
| CPU time (s) | 172 | 121 |

## Layout

`layout/ilfd_core.py` draws the core with gdstk into build/gds/ilfd_core.gds and writes beside it the copy
of the schematic, without its estimated wire loads, that LVS reads. The cell is 82.25 by 145.36 um
(11,956 um2). The coils stay outside as pi models, and the cell brings their terminals out on met5.

![ILFD core layout](plots/ilfd_layout.png)

Along the axis, from the bottom:

- The 40 um DC block, whose bottom plate (lsh) leaves on a met3 tab below it and is stacked to a met5 pad.
- The tail, 48 fingers of 1.25 um. Its sources go to a met2 strap that runs to the outer guard ring on
  both sides, and its drains to a met3 strap that the tail spine crosses.
- The pair, four rows of 36 two-finger units. A units (xpair_p) and B units (xpair_n) alternate, rows 0
  and 3 start with A and rows 1 and 2 with B, so both halves share one centroid in x and y. A shorted
  dummy finger, its gate on tail, ends every row. outn runs on a met2 bus above each row and outp on one
  below. A's gates are joined by poly above the row and land on the outn bus, B's below on the outp bus,
  so no wire crosses between the halves. Drains stay on li over the diffusion and take met1 only beyond
  it, and each source has one short met1 pad under the via to a met3 strap over its row. A 3 um met3
  spine on the axis joins the four straps, the tail's drains and, through met4, the DC block's top plate.
- The damping resistor, with outp at its left end and outn at its right, each on a met4 bar to its
  trunk.
- The trim bank in four bands, bit 3 nearest the pair. Each switch sits on the axis with its trimp
  strips on a met3 comb above, which runs to the trim capacitor on the outp side, and its trimn strips on
  a comb below, which runs to the outn side. The level inverter sits under the switch, its pfet in a well
  of its own tied to vmid, and the two pull-up resistors run out from it to the two combs. The gates of
  switch and inverter share one poly line.
- The ladder and both decoupling capacitors along the top edge. vmid, vlow and trim0 to trim3 run to the
  bands on met4 rails beside the axis.

The fixed and trim capacitors of the outp side sit left of the centre column and those of the outn side
right of it, as mirror images. A 2 um met4 trunk runs down each side of the centre column and takes the
top plates, the pair's buses and the damping resistor, and met5 over it carries the terminal to the top
edge. xfixed_p's bottom plate takes outn from the far ends of the outn buses, and xfixed_n's outp from
those of the outp buses. An outer guard ring surrounds the cell, and inner rings surround the pair with
the tail and the trim bank's centre column, with a tap strip between its bands. All of them are vss on met1.

| port | layer | place |
|---|---|---|
| outp, outn | met5 | over the trunks, left and right, from the pair to the top edge |
| lsh | met5 | bottom edge, below the DC block |
| inj | met2 | left edge, at the tail's gate |
| trim0 to trim3 | met4 | top edge, on the rails beside the axis |
| vdd | met2 | top edge, at the top of the ladder |
| vss | met1 | the outer guard ring |

### Sign-off

`signoff run signoff/ilfd.toml` checks the drawing alone: no violation in the kit's KLayout deck or in
Magic's full rules, 40 devices and 10 ports matched, the wiring capacitance extracted (capacitance only),
and the layout fault, in which trim switch 0 is wired to bit 1's capacitor, caught by LVS. Its row,
ilfd_free_top, needs the top of the trim range at or above 2.4 GHz on the free bench
(benches/decks/ilfd_core_free.sp), which runs the core alone on its coils with every trim bit low and the
tail biased by a four-finger replica from 100 uA through 4.5 k. The largest extracted loads, from the first
drawing, are:

| between | extracted (fF) | estimated on the schematic (fF) |
|---|---|---|
| outp and outn | 75.6 | |
| outp, outn and tail | 38.8, 36.8 | |
| outp, outn and vss | 51.6, 54.1 | 5 each |
| tail and vss | 26.3 | 3 |
| lsh and tail | 139.1 | |
| lsh and vss | 31.3 | 30 |

Magic's technology puts capm on a plane of its own, so the extraction also counts met4 over met3 across
every MIM, 84 aF/um2 and its fringe, about 4 % of each capacitor. That is 139 fF beside the 3.2 pF DC
block and about 19 fF beside each fixed capacitor. The capm screens those plates from each other, so the
figure is pessimistic, but it is the netlist that the benches simulate.

With the schematic's 14.9 um fixed capacitors the drawn core ran 5.1 to 5.4 % slower than its schematic
(2.4455, 2.3307 and 2.5652 GHz at code 0 at tt, ss and ff against 2.5804, 2.4566 and 2.7129 GHz), so at ss
the whole trim range lay below the search's target. The fixed capacitors are now 13.8 um (0.39 pF), which
the next section measures.

Magic extracts every finger as a device of its own, 412 in this core. `make layout` folds the parallel
fingers of its netlist back into one device each with layout/merge_fingers.py (widths, finger counts and
junction areas summed, every capacitor kept), and signoff/howvane.toml names that folded netlist as the
core's extraction. It runs about 3.5 times faster than the flat one.

## Extracted against schematic

The runs of this section used the earlier VCO buffer (0.17 pF coupling, 8.9 k feed, 0.65 mA sinks).
The project's benches simulate the drawn core from its folded extraction. For that netlist the fixed
capacitors are 13.8 um (0.39 pF), and the core carries no estimated wire loads, because the extraction
holds the wiring. We ran the ilfd bench at each corner on the extraction and on the schematic that the
layout started from (fixed capacitors of 14.9 um with their wire loads), both with `signoff sim
signoff/howvane.toml ilfd --corner CORNER --samples 0`. For the extracted runs the configuration gives
ilfd_core its layout and the folded extraction. The frequency at code 0 comes from the bench's trim
search run alone with one more free-running window at code 0 (`signoff sim build/extract/trim.toml trim
--corner CORNER --samples 0`, a private configuration). The tail node's figures come from an AC run at
the calibrated code, with the tail biased as in the free bench and 1 A into the tail node (`signoff sim
build/extract/tail.toml tail --corner CORNER --schematic`, on copies of both netlists with the tail node
brought out). The resonance is where the node's susceptance crosses zero with coil_shunt in place, and
the capacitance is read at 4.8 GHz with lsh left open.

| figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| trim_code | 7 | 7 | 2 | 2 | 12 | 12 |
| f_free_ghz at that code | 2.3814 | 2.3775 | 2.3900 | 2.3932 | 2.3927 | 2.3785 |
| f_free_ghz at code 0 | 2.5728 | 2.5631 | 2.4486 | 2.4509 | 2.7049 | 2.6795 |
| lock_low_ghz | 4.49 | 4.50 | 4.55 | 4.58 | 4.47 | 4.47 |
| lock_high_ghz | 5.04 | 5.02 | 5.01 | 4.99 | 5.10 | 5.05 |
| switch_stress_v | 1.80 | 1.80 | 1.71 | 1.71 | 1.89 | 1.89 |
| direction_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| current_ma | 2.65 | 2.50 | 2.28 | 2.19 | 3.09 | 2.90 |
| tail resonance with coil_shunt (GHz) | 4.64 | 4.14 | 4.32 | 3.89 | 5.18 | 4.52 |
| tail node at 4.8 GHz, lsh open (pF) | 0.40 | 0.52 | 0.47 | 0.59 | 0.32 | 0.43 |
| CPU time (s) | 411 | 442 | 382 | 429 | 517 | 542 |

The trim search picks the same code on both netlists, and the calibrated frequencies agree within 0.6 %.
The extracted locking range is up to 50 MHz narrower. At ss it runs from 4.58 to 4.99 GHz, 40 MHz below
the row's lower edge of 4.62 GHz and 10 MHz above its upper edge of 4.98 GHz. The tail node holds about
0.12 pF more on the extraction (75.6 fF from the two tank sides, 26 fF to vss and the dummy fingers'
diffusion), so the shunt branch resonates it 10 to 13 % lower and passes less of the injected current to
the pair at 4.8 GHz.

We tried retuning the shunt branch to the drawn tail node with coil_shunt at 2.4 nH instead of 3.0 nH,
which puts the extracted tail resonance back near the schematic's (about 4.6 GHz at tt). At
ss_125C_1v71 (`signoff sim signoff/howvane.toml ilfd --corner ss_125C_1v71 --samples 0` on a copy with
the 2.4 nH coil) the trim search picked code 3 and the divider locked from 4.57 to 4.99 GHz, against
4.58 to 4.99 GHz with 3.0 nH. The upper edge at ss does not follow the shunt resonance, because the pairs'
conductance rather than the tail capacitance takes most of the injected current there, so the coil stays
at 3.0 nH.

`signoff run signoff/ilfd.toml` passes on the re-centred core. It found no DRC violation, matched the
schematic, extracted 724 fF of wiring capacitance and caught the trim-bank fault, and ilfd_free_top reads
2.5767, 2.4582 and 2.6995 GHz at tt, ss and ff on Magic's flat netlist. The folded netlist gives 2.5704,
2.4579 and 2.6873 GHz on the same bench (`signoff sim signoff/ilfd.toml free --corner CORNER` with the
folded netlist as the cell's extraction), mostly because Magic counts the tail diffusion twice where the
folding counts it once (see the failure note on the extracted core running slow).

The CPU times come from a machine running five or six simulations at once, where the slowest extracted
run took 10.4 minutes. In the clean-clone run of `.ci/run` on commit 683cab9, with the VCO buffer's
earlier 0.65 mA sinks, the extracted core gave the same edges at the three corners, and 4.49 to 4.58 GHz
low and 5.01 to 5.06 GHz high over the ten mismatch samples at tt, in 428 to 461 CPU-s each. The loop, model and calibration benches simulate the
extraction too (README, Results).
