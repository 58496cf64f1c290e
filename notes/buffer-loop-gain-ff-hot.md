# Buffer: loop gain below 75 dB at ff_hot, fast mode, 0.15 V (open)

**What failed.** `buf_ac` at ff_hot, fast mode: 73.6 dB (copy load) and 73.7 dB (share load) with
the read level at 0.15 V; 84.8 to 86.0 dB at 0.45 V. The locked row asks 75 dB at every corner,
both modes. Low-power mode at ff_hot: 79.9 dB.

**Cause.** At OUT = 0.15 V and 85 C the output sink (NMOS, 180 um / 2 um, 240 uA there) has only
about 5 kT/q across it and sits near moderate inversion, so the second stage's gain falls (a gain
of about 6 there, against about 20 at ss_cold); the top devices of the stage-1 PMOS mirror also
sit at about 4 kT/q of drain voltage at ff_hot.

**Tried.** All NMOS mirror devices twice as wide (reference 12 um, folding sinks 108 um, output
sink 360 um; same currents, deeper weak inversion): `buf_ac` ff_hot fast 77.0 dB, 72.2 deg, and
ss_cold fast 85.8 dB, 78.1 deg; but `copy` at ss_cold went from 1.0 LSB to 23.5 LSB (the down
copy, 0.1454 V against 0.1523 V settled), and with only the output sink widened (its own 12 um
reference) the up copy overshot to 15.3 LSB. Reverted: the settling row is the nearer one.

**Next.** Keep the output sink's width and give it drain headroom instead, or raise stage-1 gain
on the PMOS side (longer top devices raised the gain to 80-98 dB in the reduced deck but cost
5-6 MHz of crossover at ss_cold), then re-check `copy` at every corner.

**Second round.** With the input cascodes (gates on FB) and the IB mirrors at L = 0.5 um, `buf_ac`
at ff_hot: 71.2 dB fast (copy load, 0.15 V), 78.0 dB low-power; at tt 80.7 / 83.5 dB. Still open,
3.8 dB short; the output sink's headroom at OUT = 0.15 V and 85 C was not changed in this round.

**Closed.** With the flat bias, the mirror cascodes at 32 um (lower VSG, so the top devices get more
drain voltage) and the NB reference at four units: `buf_ac` at ff_hot, fast
mode, 78.5 dB (see the report figures of the buffer change; schematic).
