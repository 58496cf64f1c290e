# inject at ss_cold started from an undefined buffer

**Failed:** inject at ss_cold, fast mode, with every switch open at t = 0 and `.ic` putting the
capacitors a full scale away from their INIT levels (`signoff sim signoff/aalmic.toml inject
--corner ss_cold --at fast=1`, schematic): C1 jumped +25 mV when the sample phase ended, the copy
at VREFN wrote 0.278 V, INIT error 86 LSB.

**Cause:** the operating point failed at ss_cold (gmin and source stepping), and the transient
fallback ignored `.ic`. C_az started at 0.017 V, and two clocks of auto-zero did not reach the
null: BO sat near 1.07 V through the sample phase and was still at 0.67 V when AZ opened. The
jump on RB is most likely FB's step onto the input cascode (mechanism not isolated).

**Fix:** the bench starts with a sample phase closed from t = 0 (defined operating point), then
three copies leave C0, C2 at VREFN and C1, C3 at VREFP, one clock of hold, then the real sample
phase. Same run after the fix: INIT error 0.23 LSB, write at VREFN +76.8 uV.
