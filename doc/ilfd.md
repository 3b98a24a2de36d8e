# ILFD and its buffers

The first divider is an LC divide-by-two injected at the tail, with shunt peaking at the tail node
after H. Wu and A. Hajimiri, "A 19GHz 0.5mW 0.35um CMOS Frequency Divider with Shunt-Peaking
Locking-Range Enhancement", ISSCC 2001. The core (`analog/ilfd_core.spice`) is an NMOS
cross-coupled pair, 288 um per side at L = 0.15 um, on a 60 um tail whose gate is the injection
input. The tank is a 3.0 nH centre-tapped coil (`analog/coil_ilfd.spice`) with its tap at vdd,
0.9 pF of fixed MIM, a 4-bit binary MIM trim bank with NMOS switches and a 1 k differential
damping resistor. A 3.2 pF MIM block runs from the tail node to lsh, and a 3.0 nH coil
(`analog/coil_shunt.spice`) runs from lsh to vss. Together they cancel the tail node's capacitance
at 4.8 GHz, so more of the injected current reaches the pair.

The VCO buffer (`analog/vco_buf.spice`) takes both tank sides through 0.15 pF into matched NMOS
source followers of 0.65 mA each. One follower drives the tail gate through 0.17 pF, and the other
drives an equal dummy load. The tail gate's DC level comes from a replica of four tail fingers fed
with 100 uA from iref, through 9 k, so the tail idles at 48/4 times that current. The ILFD buffer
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
| ilfd_buf | out | out | CMOS 2.4 GHz into the first tspc_div2 clk |

## Design notes

- The locking range goes as the injected current over the oscillation current and as 1/Q. With
  the coil alone the tank Q was 10 to 12 and the range about 3 % either side of centre. The 1 k
  damping resistor brings the Q near 7, which costs free-running swing: 0.2 to 0.29 V differential
  peak over the codes at tt, and down to 0.1 V at code 15 at ss and -40 C. In lock the swing is
  0.55 to 0.74 V. The ILFD buffer switches rail to rail on either.
- The ILFD buffer opens with an NMOS stage because an inverter biased at its threshold needs
  Vtn + |Vtp|, about 2 V with ss models at -40 C. The preamplifier's gain of about 4 at 2.4 GHz
  lets the self-biased inverter work on its input there. The preamplifier's resistor load slows
  its rising edges, and the second inverter's wider NMOS brings the duty cycle back to 49 to 53 %
  over the corners.
- In lock the tail gate carries 0.23 V of 4.8 GHz on 0.84 V of bias. The tail current rises from
  its 1.3 mA idle to about 2.3 mA, and its 4.8 GHz component is about 3 mA.
- The tail node holds 0.39 pF at 4.8 GHz at tt (0.45 pF at ss, 0.31 pF at ff), most of it the
  pairs' gate capacitance, beside 31 mS of pair conductance. The 3.2 pF block and the 3.0 nH coil
  resonate 0.41 pF at 4.8 GHz. An AC run of the tail node at the calibrated code, with the coil in
  place, shows the susceptance crossing zero at 4.76 GHz at tt, 4.43 GHz at ss and about 5.3 GHz
  at ff. Because the pair conductance dominates, the gain is modest: the locking range at tt is
  12.0 % of centre with the coil (578 MHz) and 10.3 % with lsh left open (500 MHz).
- The common-mode inductance of coil_ilfd sets how much of the pairs' gate capacitance the tail
  node sees. The model couples its halves by 0.7, as in a symmetric spiral. With a coupling of 0.5
  the tail node held only 30 fF with 96 um pairs, and no coil of 2 to 4 nH could resonate it.
- A high trim bit closes its switch. Open switch nodes are pulled to vdd through 51 k from an
  inverted copy of the bit, so the tank swing cannot forward-bias the switch junctions or turn an
  open switch on.
- The trim search reads the free-running frequency. At every corner twice that frequency lies
  within 0.2 % of the middle of the locking range, inside the 16 MHz resolution of our edge
  bisections and well under one count, so the count target carries no offset.
- A count of n means an output frequency of n to n + 1 counts (18.75 MHz each). When the last
  trim window and the search's code are equally far from 128 in whole counts, the one with the
  lower count is nearer in frequency. The bench compares codes by the middle of their counts.
- The VCO buffer is AC coupled at both its inputs and its output, so it works at any tank common
  mode. Its follower gates sit near 1.4 V and their sources near 0.58 V in operation, and the
  sinks are L = 0.3 um so that their copy holds at that drain voltage.
- The feed resistors (9 k on the tail gate, 13 k on the follower gates, 22 k on the buffer's
  inverter) are small enough that the bias points settle within 12 ns of the VCO starting.
- The tail gate presents about 60 fF to inj (48 fF of gate capacitance at the operating point,
  and its drain capacitance to a node that moves). Benches that stand in for the ILFD should load
  inj with that much.

## Results

The ilfd bench drives vco_buf from a differential sine source at vdd/2 with 1.2 V differential peak
through 150 ohm per side, with the bias cell supplying iref, and loads ilfd_buf with two TSPC
stages as in the chain. A 70 fC current pulse across the ILFD tank starts each run, and the time
step is 1/50 of the fastest cycle. The bench first emulates the trim search with the VCO off:
free-running windows (8 ns to settle, 8 ns measured) counted as floor(f / 18.75 MHz) against 128,
a 4-bit successive approximation and one more window on the neighbouring code. At the chosen
code it runs the injection at 4.8 GHz, then at 4.62 and 4.98 GHz, and bisects toward 4.8 GHz in
four steps where an edge does not lock. A run counts as locked when, after 12 ns, 42 output cycles
all sit within 0.02 cycles of one phase against the injection.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | row |
|---|---|---|---|---|
| lock_low_ghz | 4.62 | 4.62 | 4.62 | at most 4.62 |
| lock_high_ghz | 4.98 | 4.98 | 4.98 | at least 4.98 |
| trim_code | 6 | 2 | 11 | |
| f_free_ghz | 2.4056 | 2.3919 | 2.4138 | |
| current_ma | 2.66 | 2.34 | 3.14 | |
| CPU time (s) | 92 | 82 | 92 | |

current_ma is the ILFD core and buffer supply in lock at 4.8 GHz. The budget of 2.7 mA holds at tt
only, and the fast corner draws 3.14 mA. The VCO buffer draws a further 1.47, 1.61 and 1.36 mA.
The buffer output has 20 to 80 % edges of 15 to 32 ps and a duty cycle of 50.4, 52.7 and 49.2 %.

Under the 10 fixed-seed mismatch samples at tt, every sample chose trim code 6 and locked at 4.62
and 4.98 GHz, with current_ma from 2.17 to 2.72 mA and 76 to 94 s of CPU time each. The same
draws at ss (codes 1 and 2) and ff (code 11) also all locked at both edges.

Outside the bench, at the same calibrated codes, we bisected the edges in five steps from 4.3 and
5.3 GHz, and ran the divider free at the ends of the trim bank:

| corner | code | twice f_free (GHz) | lowest locked (GHz) | highest locked (GHz) | f_free at codes 0 and 15 (GHz) |
|---|---|---|---|---|---|
| tt_27C_1v80 | 6 | 4.811 | 4.519 | 5.097 | 2.574, 2.206 |
| ss_125C_1v71 | 2 | 4.784 | 4.534 | 5.019 | 2.451, 2.095 |
| ff_n40C_1v89 | 11 | 4.828 | 4.503 | 5.144 | 2.705, 2.329 |

At tt the range is 4.519 to 5.097 GHz against the 4.50 to 5.10 GHz that we planned for, so both
edges fall short of that target, by 19 MHz below and by less than the 16 MHz step above. The
specification's 4.62 to 4.98 GHz holds with 101 and 117 MHz to spare. The smallest margin is at ss,
86 MHz below and 39 MHz above. The trim bank reaches 2.4 GHz with 2.1 % to spare at ss (code 0)
and 3.0 % at ff (code 15).

## Crossings

Once, outside CI, we ran the bench's own script with corner headers built the way signoff builds
them, at the crossings of the operating window. The first ILFD buffer stopped switching at the
first of these (doc/failures/ilfd-buf-cold.md). The table is for the present buffer.

| transistors | R and C | temperature | vdd | coil_q | trim_code | lock_low_ghz | lock_high_ghz | current_ma | duty |
|---|---|---|---|---|---|---|---|---|---|
| ss | high | -40 C | 1.71 V | 12 | 2 | 4.62 | 4.98 | 1.91 | 49.4 % |
| ff | low | 125 C | 1.71 V | 10 | 11 | 4.62 | 4.98 | 3.32 | 51.7 % |
| ss | low | 125 C | 1.71 V | 10 | 11 | 4.62 | 4.98 | 3.00 | 52.2 % |
| ff | high | -40 C | 1.89 V | 12 | 2 | 4.62 | 4.98 | 2.33 | 49.4 % |

At ss and -40 C the bias cell gives the VCO buffer 1.01 mA at rest against 1.46 mA at tt, so iref1
is about 30 % low there, and the ILFD tail idles at 0.83 mA. The divider still starts at every code
that the search visits.

![Output phase against the injection at tt_27C_1v80](plots/ilfd_lock.png)
