# Bias: operating point ends in NaN in a DAC bench

**What failed.** `copy_offset` at ss_cold, level 0.45 V, buffer tail at 0.75 um: the transient's
initial operating point failed (gmin and source stepping, then NaN on every node), and the bench
stopped with "transient stopped early" (`signoff sim ... copy_offset --corner ss_cold`). Before the
bench's checks were mended, the same failure printed an empty level line and a stale figure.

**Cause.** The bias has two self-biased loops (the core and the threshold reference); from
Newton's zero start some iterations reach voltages where the models return NaN.

**Fix.** `.nodeset` starting guesses for the bias nodes inside the bias cell: the level then ran
(+0.07 LSB, with the 0.75 um tail that was later taken back). The benches now reset each figure before its transient, so a failed run fails.
