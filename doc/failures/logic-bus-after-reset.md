In the first runs of the logic bench, the low-fc case wrote a shortened lock time-out right after reset and the loop then stepped its band on an early window in four of the eight alignments. The register read-back case also read 0 from every register on its first reads.

rst_n reaches the register block through the reference synchroniser and then the logic clock's own synchroniser, so the block leaves reset on the second rising edge of clk_logic after rst_n rises. The bench wrote its first register on that edge, where the write was lost, and only the second byte of the time-out landed (44 cycles instead of the intended value).

The bus may be used from the third rising edge of clk_logic after rst_n rises, and doc/logic.md says so. The bench now waits two rising edges of clk_logic before its first transfer, and the register case reads every reset value before it writes.
