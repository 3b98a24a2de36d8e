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
- The follower's PMOS pair is L = 0.15 um in its own well, so the two pairs overlap at 1.71 V.
  With the current difference of the two stacks as its load it holds the dummy node within 2 mV
  of vctrl at 0.40 V and 11 mV at 1.30 V at ss_125C_1v71. With the 0.8 pF dummy capacitor its
  phase margin is above 80 deg at every corner.
- Driven straight from the PFD, the PMOS switch carried its full current only while upb was below
  about 0.45 V, and the static phase error reached 41 ps. The local drivers brought it under
  13 ps (doc/failures/cp-switch-drive.md).
- With an ideal 31 uA reference the cell draws 0.72 mA from vdd when enabled and 0.41 mA when en
  is low, at every corner. icp_ref then sits at 0.68 V (tt), 0.72 V (ss) and 0.68 V (ff). With en
  low the leakage into vctrl is below 3 nA at ss_125C_1v71.

## pfdcp bench

The bench (`benches/pfdcp.py`) drives ref_in and div of the PFD from 150 MHz sources with 50 ps
edges behind 100 ohm. The pump works into the loop filter cell, with vctrl preset by an initial
condition, and its net charge is integrated at its output pin over four reference cycles after
three. The static phase error at each point is the ref_in-to-div offset of zero net charge,
interpolated between offsets of -20 ps and +20 ps, or between further offsets until the charge
changes sign. It is positive when div lags.

The spur run takes the lock point (0.85 V) with the offset of zero charge and finds the 150 MHz
component of vctrl over eight cycles after eight, with a straight-line fit removed first. vctrl is
also loaded by the VCO core, which is held off so that the run keeps the PFD's time step. At tt
the ripple was 5 dB lower in a run with the core running, so this is the pessimistic case. Kvco
comes from the loaded core at 0.80 and 0.90 V in the band nearest 4.8 GHz, and the spur is the
narrowband-FM sideband 20 log10(Kvco A1 / (2 x 150 MHz)).

icp_ua is the mean of the source and sink currents, from the charge with div 100 ps late and
100 ps early. lock_gain_ua is the charge slope between -20 ps and +20 ps at the lock point, the
gain that the loop sees in lock.

| figure | tt_27C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | row |
|---|---|---|---|---|
| spe_0v40_ps | 9.26 | 11.08 | 9.08 | |
| spe_0v55_ps | 9.26 | 12.33 | 8.34 | |
| spe_0v70_ps | 6.66 | 10.69 | 7.35 | |
| spe_0v85_ps | 5.52 | 8.19 | 5.97 | |
| spe_1v00_ps | 4.83 | 6.08 | 4.91 | |
| spe_1v15_ps | 2.55 | 4.05 | 4.45 | |
| spe_1v30_ps | 0.13 | 3.71 | 1.38 | |
| spe_max_ps | 9.26 | 12.33 | 9.08 | at most 50 |
| icp_ua | 303.8 | 241.9 | 367.1 | |
| lock_gain_ua | 322.5 | 249.6 | 399.0 | |
| kvco_mhz_per_v | 211.7 | 212.1 | 207.6 | |
| band_lock | 4 | 4 | 6 | |
| ripple_150m_mv | 0.139 | 0.219 | 0.084 | |
| spur_dbc | -80.2 | -76.2 | -84.7 | at most -42 at ss |
| CPU time (s) | 237 | 238 | 236 | |

icp_ua follows the bias cell's vdd/2 across high-po, so it moves against R1 over the corners.

## Fault

`tests/faults/cp_dummy_unfollowed.patch` wires the two dump switches to a net of their own, so the
follower holds nothing on the switches' side. In a patched copy the bench gave spe_max_ps of
430 ps at tt and 352 ps at ff. At ss the charge at 0.55 V did not change sign within a quarter
period either side, so the bench stopped with an error and the row was not measured there.
