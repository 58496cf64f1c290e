# Buffer: copy error rising with level at ss_cold

**What failed.** `copy_offset` at ss_cold without mismatch: +0.51 LSB at 0.45 V, 0.00 at 0.15 V
(`signoff sim ... copy_offset --corner ss_cold --samples 0`, schematic), after the bias current at
ss_cold rose from 2.7 to 5 uA.

**Cause.** The tail (L = 0.5 um) sits at 0.1 V of VSD with the input at 0.45 V and 1.08 V supply,
and its current falls with the level. The change reaches both folding nodes, and the mirror does
not cancel all of it.

**Tried.** Tail at L = 0.75 um, same W/L: +0.07 LSB at 0.45 V, and `copy` at ss_cold 0.08 LSB
(1 um: +0.05 LSB, but its gate charge kicked IB and `copy` at ss_cold took 0.41 LSB). The
0.75 um tail cost the low-power phase margin at ff_hot (55.8 to 50.5 deg), and the larger
nulling resistor that restored it broke the copy (see the low-power phase margin note).

**Open.** The tail stays at 0.5 um, and the nominal error at 0.45 V, ss_cold, stays about
+0.5 LSB. A tail with more output resistance and no more capacitance (a cascoded tail needs
headroom that 1.08 V leaves only at the low end of the range) is the next candidate.
