# Buffer: copy error rising with level at ss_cold

**What failed.** `copy_offset` at ss_cold without mismatch: +0.51 LSB at 0.45 V, 0.00 at 0.15 V
(`signoff sim ... copy_offset --corner ss_cold --samples 0`, schematic), after the bias current at
ss_cold rose from 2.7 to 5 uA.

**Cause.** The tail (L = 0.5 um) sits at 0.1 V of VSD with the input at 0.45 V and 1.08 V supply,
and its current falls with the level. The change reaches both folding nodes, and the mirror does
not cancel all of it.

**Fix.** Tail at L = 0.75 um, same W/L: +0.07 LSB at 0.45 V. At 1 um the error was +0.05 LSB but the larger gate kicked IB and `copy` at ss_cold rose from 0.13 to 0.41 LSB; at 0.75 um it is 0.08 LSB.
