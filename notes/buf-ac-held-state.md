# buf_ac: no operating point for the held use state with the new bias

**What failed.** `buf_ac` at ff_hot, fast mode, after the bias gained its threshold reference:
the AC operating point failed (gmin and source stepping, then NaN on every node), so no row had a
value (`signoff sim ... buf_ac --corner ff_hot`). At ss_cold with the copy load at 0.45 V it
converged to a latched state instead: OUT at 1.06 V, FB high, the input cascodes off, stage-1
gain -66 dB.

**Cause.** The held-state DC solution has more than one root once the bias has two loops, and the
buffer itself has the latched one (the input cascodes' gates are on FB).

**Fix.** The bias nodes, IB, NB, DH, GX and GD held at their end-of-transient values through
1 MH, and X through 1 GH (63 GOhm at 10 Hz, where the DC gain is read: 0.05 dB off at ss_cold).
A hold on FB through 1 MH was tried and gave crossovers near 1 MHz: not kept.
