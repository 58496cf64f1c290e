# Read disturb above its line

**Failed:** k_read, the change of a read capacitor per volt of step on RB, is 1.33e-3 / 1.60e-3
(read up / down) at tt in fast mode, 0.77e-3 / 1.18e-3 in low-power mode, and up to 1.79e-3 at
ff_hot in fast mode, against 0.5e-3 (`signoff sim signoff/aalmic.toml inject`, schematic, read
switches 0.3 um). With 0.15 um switches it was 1.15e-3 / 1.27e-3 at tt in fast mode, but those
reads did not settle at ss_cold (notes: minimum read switches left reads unsettled).

**Cause:** RB carries about 2.7 to 3.2 fF to fixed nodes at tt in fast mode. The four read
switches off measure 1.20 fF at 0.3 um and 0.63 fF at 0.15 um (tt, a ramp on RB in a scratch deck),
the wire estimate is 0.5 fF, and the rest, about 1.0 to 1.5 fF, is the buffer's input and the way
it follows a step.

RB also does not hold the level it was read at. When a read switch opens, the part of its channel
charge that goes to RB moves RB by that charge over Cp(RB) only, because the BO shield follows RB.
With 0.3 um switches RB settles 16 to 41 mV below the level in fast mode and 38 to 90 mV below in
low-power mode (rb_step figures), and the next read shares that charge into its capacitor, which
is why the read down shows the larger k_read.

**Fix:** open. The read switches' RB-side diffusion is shared in the layout. The remaining term
belongs to the buffer's input stage; a larger capacitor would divide every per-event error.
