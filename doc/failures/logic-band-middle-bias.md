With the model's ss parameter set, the logic bench's nominal case first kept band 2 in two of three alignments, although band 3 lay nearer the target (39 MHz above it against 44.6 MHz below). Band 2 needs vctrl at 1.096 V, the edge of the model's VCO fit (0.6 to 1.1 V), where the plant's VCO stops rising, so the loop wound up to the supply and the lock time-out stepped the band and then the trim. One alignment locked with lock asserted while vctrl sat at 1.71 V and the phase drifted slowly.

The band search compared the middles of its counts, n + 0.5, as the trim search does. The gated edge counter has no truncation: its mean count is the window times the edge rate, so the middle reads half an edge high and the lower band of a near-tie wins (253 and 259 about 256 compared as 2.5 against 3.5).

The band search now compares whole counts and keeps the last trial on a tie. Band 3 was then kept in seven of eight alignments at ss. In the eighth the counts were 254 and 259 (noise of one edge on a true 253.6 and 258.1), band 2 was kept, and lock came at 19.2 us after two retries. That alignment was a failed check of the nominal ss case with the parameter set of that time. With the ss set now in tests/cases the nominal ss case passes in every alignment (worst lock 5.64 us). The trim search keeps the middle of its counts.
