# Charge pump

The pump (`analog/cp.spice`) steers a cascoded PMOS source and a cascoded NMOS sink of 310 uA
each between vctrl and a dummy node. Both are mirrored ten times from icp_ref, the 31 uA that the
bias cell sinks from the pump's reference diode. A folded-cascode follower with NMOS and PMOS
input pairs holds the dummy node at vctrl, so the steering nodes stay where they are when the
current changes branch. Each of the four switch gates is driven again inside the cell by two
inverters.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| en | in | high enables the pump; low turns both output cascodes off and leaves vctrl floating |
| icp_ref | in | about 31 uA sunk by the bias cell from a PMOS diode through a cascode |
| up, upb | in | from the PFD; up high sources current into vctrl |
| dn, dnb | in | from the PFD; dn high sinks current from vctrl |
| vctrl | out | to the loop filter and the VCO varactors |

## Design notes

- The mirror devices work at 0.18 V drain-source voltage. It is set by a high-po resistor drop
  beside the replica diode of each cascode, and as the reference current is vdd/2 across the same
  kind of resistor in the bias cell, the drop scales with vdd and not with the resistor corner.
- All overdrives were sized at ss_125C_1v71. There every device of both stacks is saturated at
  vctrl = 0.40 V and at 1.30 V, and with the switches held the source and sink match within
  1.3 % over the window at all three corners (doc/failures/cp-headroom-ss.md).
- At the slow and cold crossing (ss models, -40 C, 1.71 V) a DC sweep with the switches held gave
  265 uA from the source and the sink, within 1 % of each other from 0.30 to 1.40 V, with the dummy
  node within 10 mV of vctrl. The 194.5 ps that the pfdcp bench once printed there came from the
  bench, which measured the pump near 0.1 V (doc/failures/pfdcp-cold-operating-point.md), so the
  sources and the mirror were left as they were for that case.
- The follower's PMOS pair is L = 0.15 um in its own well, so the two pairs overlap at 1.71 V.
  With the current difference of the two stacks as its load it holds the dummy node within 2 mV
  of vctrl at 0.40 V and 11 mV at 1.30 V at ss_125C_1v71. With the 0.8 pF dummy capacitor its
  phase margin is above 80 deg at every corner.
- Driven straight from the PFD, the PMOS switch carried its full current only while upb was below
  about 0.45 V, and the static phase error reached 41 ps. The local drivers brought it under
  13 ps (doc/failures/cp-switch-drive.md).
- The gain that the loop sees is the charge per second of offset, and it depends on the offset. At
  tt the pfdcp bench gives 356 uA between -20 and +20 ps (lock_gain_ua) and 315 uA between -100
  and +100 ps (icp_ua), against 310 uA in DC. Short pulses carry the charge of the steering nodes
  as well. icp_r1_v is taken at +-100 ps, where the ten-unit mirror holds 2.883 V within 5 % at
  every corner (doc/failures/cp-gain-ratio.md).
- The reference is vdd/2 across a resistor of R1's type, so Icp x R1 follows the supply, whose
  +-5 % is as wide as the row's window. The pump's own spread over the corners is what keeps the
  figures inside it, and a change of the reference or of the PFD's timing moves them.
- With an ideal 31 uA reference the cell draws 0.72 mA from vdd when enabled and 0.41 mA when en
  is low, at every corner. icp_ref then sits at 0.68 V (tt), 0.72 V (ss) and 0.68 V (ff). With en
  low the leakage into vctrl is below 3 nA at ss_125C_1v71.

## pfdcp bench

The bench's circuits are plain decks in benches/decks. The pump circuit is the fragment
`pfdcp_pump.spice`, which `pfdcp_charge.sp`, `pfdcp_current.sp` (with the R1 cell of
`pfdcp_r1.spice`) and `pfdcp_ripple.sp` include, and the loaded VCO core of `pfdcp_vco.sp` is the
fragment `pfdcp_oscillator.spice`. The includes name the fragments from the project's root, which
signoff's ngspice start-up file puts on the sourcepath, so they resolve from any run folder. The
control voltage, the offset, the learnt stage delay and the band bits are .param lines, which
`benches/pfdcp.py` sets for each run of its searches.

The bench drives ref_in from a 150 MHz source with 50 ps edges behind 100 ohm,
with the 20 fF route of the floorplan. div is the divider's own edge: a 300 MHz source of the same
kind clocks a TSPC stage (tspc_div2), whose q reaches the PFD through the divider's output buffer
(div_buf) and the 13 fF route. The stage's clock-to-q delay is learnt from run to run, and every
run measures the ref_in-to-div offset at the pins from its own edges, so the offsets below are
those at the pins.

The pump works into the loop filter cell. A kit transmission gate holds vctrl at the point through
the operating point and opens 0.8 ns into the run, and the PFD starts reset. The run fails when
vctrl is more than 1 mV off its point at the start (doc/failures/pfdcp-cold-operating-point.md),
when the two pin offsets of the window differ by more than 5 ps, or when div lands more than an
eighth of a period from the offset asked. The net charge is integrated at the pump's pin over
two reference cycles after two (three in the two current runs).

The static phase error at each point is the offset of zero net charge, interpolated between
-20 ps and +20 ps, or between further offsets that step past the secant estimate, at most four
more, out to a quarter period either way. Where the charge keeps its sign after those and at the
quarter period itself, the bench prints that bound (1666.7 ps, with the sign of the side where the
zero lies) as the point's static phase error and says so in its log. It is positive when div lags.

icp_ua is the mean of the source and sink currents, the charge slope between div about 100 ps late
and 100 ps early at the lock point. R1 is measured in those same two runs: a second filter cell
carries 10 uA through its R1, with its C1 node grounded. icp_r1_v is their product.
lock_gain_ua is the charge slope between -20 ps and +20 ps at the lock point.

The net charge is a small remainder of the source and sink charges, which ngspice integrates to a
relative tolerance of 1e-4, so the static phase error holds to about 0.15 ps and not to all the
digits that the bench prints. Inputs that differ by less than a femtosecond, or by one unit in the
last place of a voltage (0.4 V reaches ngspice from a .param line as 0.39999999999999997 V), moved
the figures of `signoff sim signoff/howvane.toml pfdcp --corner tt_27C_1v80` by up to 0.11 ps in
spe, 0.35 % in lock_gain_ua and 0.3 % in Kvco, and spe by up to 0.15 ps at ss_125C_1v71
(schematic). At 125 C and 1.71 V a 40 fs change in the learnt stage delay moved one charge run by 1.6
to 1.9 %, about 0.2 ps of static phase error. Going from three charge cycles to two moved spe by up to
0.3 ps there and lock_gain_ua by -0.5 to -0.6 % at tt and its crossings, for 11 % less CPU.

The spur run takes the lock point with the offset of zero charge and finds the 150 MHz component
of vctrl over eight cycles after eight, with a straight-line fit removed first. vctrl carries the
filter alone. With the VCO core held off on vctrl, as the bench had it, the kit varactor's model
overflowed (cosh out of range) at the operating point at tt, at ss_125C_1v71 and at the slow
and cold crossing (doc/failures/pfdcp-ripple-varactor.md). The filter's C2 already stands in for
the varactor load, so the ripple here is the larger one. Kvco comes from the loaded
core at 0.80 and 0.90 V in the band nearest 4.8 GHz, and the spur is the narrowband-FM sideband
20 log10(Kvco A1 / (2 x 150 MHz)). In those runs the VCO buffer's inj drives a copy of the ILFD's
tail device and the 10 fF route. The bench checks the copy against analog/ilfd_core.spice before
it runs and stops when the two differ.

Figures from the schematic, each from `signoff sim signoff/howvane.toml pfdcp --corner CORNER`, the
last two columns with `--corner ss_125C_1v71 --at temp=-40` and `--corner ff_n40C_1v89 --at temp=125
--at vdd=1.71`.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|---|---|---|
| spe_0v40_ps | 8.0 | 4.9 | 9.9 | 0.8 | 6.0 |
| spe_0v55_ps | 7.5 | 6.0 | 9.2 | -0.7 | 8.3 |
| spe_0v70_ps | 6.1 | 4.6 | 8.3 | -3.1 | 7.1 |
| spe_0v85_ps | 4.7 | 2.2 | 7.1 | -3.7 | 3.3 |
| spe_1v00_ps | 3.9 | 0.1 | 6.1 | -2.7 | 0.5 |
| spe_1v15_ps | 2.1 | -1.9 | 5.5 | -1.3 | -2.2 |
| spe_1v30_ps | 0.2 | -1.1 | 3.3 | -0.6 | -5.2 |
| spe_max_ps | 8.0 | 6.0 | 9.9 | 3.7 | 8.3 |
| icp_ua | 318.6 | 255.6 | 387.7 | 288.4 | 320.7 |
| r1_kohm | 9.302 | 11.136 | 7.775 | 10.265 | 8.774 |
| icp_r1_v | 2.963 | 2.846 | 3.014 | 2.961 | 2.814 |
| lock_gain_ua | 358.7 | 281.2 | 445.2 | 317.1 | 360.7 |
| stage_delay_ps | 213 | 275 | 173 | 269 | 204 |
| kvco_mhz_per_v | 245.8 | 215.1 | 233.1 | 205.3 | 257.0 |
| band_lock | 4 | 3 | 4 | 2 | 6 |
| ripple_150m_mv | 0.143 | 0.219 | 0.107 | 0.132 | 0.281 |
| spur_dbc | -78.6 | -76.1 | -81.6 | -80.9 | -72.4 |
| CPU time (s) | 289 | 276 | 308 | 305 | 285 |

The pump deck loads vctrl with the filter, a kit capacitor of the VCO's measured load (1.07 pF) and
the 20 fF route (doc/failures/pfdcp-vctrl-load.md). icp_r1_v holds 2.883 V within 5 % (2.739 to
3.027 V) at the three corners, with 0.4 % of margin at ff_n40C_1v89, where it follows the 1.89 V
supply. At the fast and hot crossing, where the supply is 1.71 V, it reads 2.814 V.

The table above was made on an earlier release's cells. On this release's, the clean-clone CI run
of commit 9d28ff6 (run P of the Howvane datasheet, schematic) reads icp_r1_v 2.958, 2.835 and
3.006 V at tt, ss and ff, 2.954 V at the slow and cold crossing and 2.691 V at the fast and hot
crossing, below the row there (signoff/pending, icp-r1-supply).

## Fault

`tests/faults/cp_dummy_unfollowed.patch` wires the two dump switches to a net of their own, so the
follower holds nothing on the switches' side. In a copy of the project with the patch applied
(`cp -a`, then `patch -p1`), `signoff sim signoff/howvane.toml pfdcp --corner CORNER` gave
spe_max_ps of 476.9 ps at tt_27C_1v80, 586.1 ps at ss_125C_1v71 and 341.5 ps at ff_n40C_1v89, on
the schematic. With the two-cycle charge window it gave 491.3 ps at tt_27C_1v80. In these runs the
faulty pump's charge changed sign inside the search at every point.
Where it does not, the bench prints the bound of the search instead of stopping, and the figure
still reads far above 50 ps.
