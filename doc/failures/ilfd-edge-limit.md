The ilfd bench printed lock_low_ghz 4.62 and lock_high_ghz 4.98 at every corner and in every mismatch sample. It ran the row's own edges and bisected toward 4.8 GHz only where an edge failed, so whenever an edge locked the figure was the limit and the margin was hidden. Its lock test, 42 output cycles within 0.02 cycles of one phase after 12 ns, also passed any beat slower than about 1 MHz, and near its edges an injection-locked divider beats slowly.

The bench now searches outward from each row edge in 80 MHz steps to the first injection that does not lock and bisects to 10 MHz, and prints the last locked injection. Where a row edge does not lock, it steps inward toward 4.8 GHz, so the figure shows the miss. A run counts as locked when the tank's phase against half the injection has a full count of cycles in two 4 ns windows after 10 ns, stays within 0.02 cycles inside each, and its window means differ by at most 0.0015 cycles. A beat of 0.5 MHz moves the means by 0.002 cycles, so it reads as unlocked. The tank is judged rather than the buffer output, because the buffer's delay still drifts by about 0.001 cycles while its self-bias settles. Close to an edge a locked run also settles slowly and can be judged unlocked, so the printed edge can sit up to one 10 MHz step inside the true one, never outside it.
