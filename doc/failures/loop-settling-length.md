With C2's plate cut to 0.23 pF, the loop bench read lock_error_ps of 101.0 ps at ss_125C_1v71, over the 100 ps row. The lock point there lies 0.15 V below the preset voltage, and the settling run entered +-100 ps only 0.596 us after release, so the last 32 reference cycles of its 0.8 us run still held the tail of the approach rather than a settled offset.

The settling run now lasts 1.0 us after release, so its last 32 cycles begin about 0.2 us after the offset has settled. In the clean-clone run of .ci/run the loop bench then read 4.0 ps at tt and 40.2 ps at ss, with the transistor runs' check passed at both.
