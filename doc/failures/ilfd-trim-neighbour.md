At ss_125C_1v71 the extracted ILFD runs free at 2.3932 GHz at trim code 2 and 2.3665 GHz at code 3,
127.64 and 126.21 counts of a 16-cycle trim window. A real window reads the floor or one count more,
depending on its phase against the divider, so the sequencer keeps code 3 whenever code 3 reads 127.
The ilfd bench counted the floor alone and never ran code 3. There the divider locked from 4.53 to
4.94 GHz on the ilfd bench, 40 MHz short of the upper edge of 4.62 to 4.98 GHz. The locking range at ss
was about 0.41 GHz wide, against the row's 0.36 GHz, and the codes that the search can keep lie up to
one trim step (about 54 MHz at the injection) and one count (37.5 MHz) apart. The search also aims
about 40 MHz below 4.8 GHz, because of the -1 count offset that the band search's direction needs (see
the failure note on the search direction). The range at ss was therefore too narrow for the codes that
calibration can keep.

The ilfd bench now runs the trim search over every choice of counts and searches the lock edges at
every code that it can keep. We then tried to widen the range at ss, each trial one run of `signoff sim
signoff/howvane.toml ilfd --corner ss_125C_1v71 -j 1 --samples 0` on the extracted core (code 2, then
code 3):

| trial | code 2 (GHz) | code 3 (GHz) |
|---|---|---|
| as released | 4.58 to 4.99 | 4.53 to 4.94 |
| damping resistor 0.78 k instead of 1 k (layout redrawn) | 4.57 to 5.00 | 4.52 to 4.94 |
| vco_buf coupling 0.33 pF, feed 4.5 k | 4.57 to 5.01 | 4.51 to 4.96 |
| vco_buf coupling 0.49 pF, feed 3.0 k | 4.56 to 5.01 | 4.51 to 4.96 |
| coupling 0.33 pF, feed 4.5 k, follower sinks 1.3 mA | 4.53 to 5.04 | 4.48 to 4.99 |
| coupling 0.49 pF, feed 3.0 k, follower sinks 1.3 mA | 4.54 to 5.05 | 4.48 to 5.00 |

The damping resistor carries only a small part of the tank's loss at ss, so a lower value barely moved
the edges. A larger coupling capacitor alone stopped helping at about 0.33 pF, because the follower's
0.65 mA sink could not pull that load down at 4.8 GHz. With the coupling at 0.33 pF, with its feed
resistor halved to keep the bias settling near 2 ns, and with the sinks at 1.3 mA, the tail gate carries
0.28 V of 4.8 GHz at tt instead of 0.21 V, and the range at ss is 0.51 GHz wide. A coupling capacitor of
0.33 pF with 8.9 k of feed settled so slowly that the lock check read a drift of about 0.0015 cycles
even at 4.8 GHz, so the feed resistor has to follow the capacitor.

This change (the fifth trial) is the one attempt carried to every corner, and it is kept. It meets
ilfd_lock_low_kept and ilfd_lock_high_kept at the three corners and both crossings (4.99 GHz at code 3
is the tightest, at ss_125C_1v71), and keeps every other ILFD row, under the ten mismatch samples at
tt too. The vco bench moved by no more than 3 MHz or 2 mV (vco_swing at ss 1.1855 V, where it read
1.185 V), and the ILFD's own sign-off still passes. The follower sinks add 1.3 mA to the VCO buffer,
and the larger injection raises the ILFD's mean tail current, so the loop bench at tt reads 28.89 mW
against 25.58 mW before (at most 36). At fast models with high R and C, a crossing of the sweeps, the
ilfd bench's lower edge moved from 4.68 to 4.48 GHz (trim 3). The loop's slip after the step up at the
fast and hot crossing stays as it was.

We did not move the search instead. A 32-cycle trim window with its target at 4.8 GHz would keep only
code 2 at ss on the released buffer, but it needs the register defaults, the logic bench and the
calibration emulation changed and adds about 1 us to the lock time, and with a 54 MHz trim step it
still leaves less than 30 MHz of margin at ss. Raising the target by one count would bring back the
wrong band direction at ss that the -1 offset was set against.
