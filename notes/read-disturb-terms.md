# Read disturb above its line

**Failed:** k_read, the change of a read capacitor per volt of step on RB, is 1.15e-3 / 1.28e-3
(read up / down) at tt in fast mode, 0.61e-3 / 0.77e-3 in low-power mode, and up to 1.38e-3 at
ff_hot in fast mode, against 0.5e-3 (`signoff sim signoff/aalmic.toml inject`, schematic).

**Cause:** RB carries about 2.3 to 2.8 fF to fixed nodes in fast mode. The four read switches off
(w = 0.15 um, bsw) measure 0.63 fF at tt (a ramp on RB in a scratch deck), the wire estimate is
0.5 fF, and the rest, about 1.2 to 1.4 fF at tt in fast mode and 0.1 to 0.4 fF in low-power mode,
is the buffer's input and the way it follows a step.

RB also does not hold the level it was read at. When a read switch opens, the part of its channel
charge that goes to RB moves RB by that charge over Cp(RB) only, because the BO shield follows RB;
RB settles 9 to 17 mV below the level in fast mode and 21 to 40 mV below in low-power mode
(rb_step figures), and the next read shares that charge into its capacitor. At ss_cold in fast
mode the buffer has not settled a read across 0.3 V when it opens, so the read that follows at
0.15 V carries the rest: +74.5 uV inside a copy, -48.5 uV as a pure read (which rang).

**Fix:** open. The read switches are at the kit's minimum width, and their RB-side diffusion is
shared in the layout. The remaining term belongs to the buffer's input stage.
