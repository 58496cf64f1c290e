# Minimum read switches left reads unsettled at ss_cold

**Failed:** with the read switches at w = 0.15 um (bsw), inject at ss_cold in fast mode left
+74.5 uV on a capacitor read at 0.15 V after a read across a 0.3 V step (a copy each), and the
step-down read gave k_read 0.80e-3 against 1.23e-3 for the step up; at T/300 the same figures were
+42.6 uV and 1.01e-3 (`signoff sim signoff/aalmic.toml inject --corner ss_cold --at fast=1`,
schematic). As pure reads without a write, the buffer rang at the opening. w = 0.22 um still left
+58.6 uV.

**Cause (most likely, not isolated):** RB is guarded by a BO-driven shield (about 25 fF), so BO
feeds back onto the buffer's own input through the shield, and the read switch's resistance sets
how much of it RB keeps near the loop's crossover. At ss_cold the minimum switch's resistance is high enough that the read has
not settled within its clock.

**Fix:** read switches at w = 0.3 um: +5.7 uV at the same point, k_read 1.41e-3 / 1.54e-3 (scratch
copy of the same deck). The cost is about 0.5 fF more on RB at every corner.
