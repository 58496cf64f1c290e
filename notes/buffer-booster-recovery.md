# Buffer: booster outputs slow to return after a full-scale copy

**What failed.** `copy` at ss_cold, fast mode, with the flat bias: 0.81 LSB (`signoff sim ... copy
--corner ss_cold`, schematic). The up copy crept by 0.24 mV over the second half of the clock.

**Cause.** In the step the D-side booster output GD went to a rail (0.01 V, then 1.01 V) and came
back to 0.89 V with a time constant of tens of ns on its 1 uA load, moving DL and the stage-1
balance while it did.

**Fix.** Boosters at 3 uA (XB 6 um / 1 um, XPB 4.5 um): 0.21 LSB in the same deck. With 20 fF of
wiring added on each of GX and GD, 0.38 LSB, so their wiring must stay below about 20 fF.
