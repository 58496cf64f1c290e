# The extracted core: copy gain error, and a run that stops at ff_hot

**Failed:** on the first drawn DAC core (CI run of commit 2a517c6, 2026-12-24) adc_tt_inl was
3.73 LSB against 3 (0.45 LSB on the schematic core): the codes ran high at the top of the range
(1019 for an ideal 1002.5). The model's copy_offset runs at nominal devices gave a copy error of
-1.2 to -7.9 LSB over 0.15 to 0.45 V at ss_cold, low-power, about -0.7% of the level, and the
0.45 V level failed its operating point at ss_cold in fast mode. adc_corner at ff_hot in fast
mode stopped at 7.38 us with "timestep too small" and a singular matrix at the inner node of an
extracted rppd resistor; the same run without KLU stopped at the same time.

**Cause:** the gain error is the buffer's: C_az, which floats through every copy, carried 13 fF
of wiring to BOUT, the input pair's tail and FB (notes/buffer-caz-float-coupling.md). The read
bus's coupling to FB, which this note first named as an estimate, was not what a run isolated.
The stopped run was not analysed.

**Fix:** C_az's node drawn alone and the auto-zero switch split (the note above). On that core
(`signoff sim`, 2026-12-24, extracted) adc_tt_inl is 2.36 LSB, the copy error at ss_cold in fast
mode is -0.13 to -0.21 mV over the four levels, every level's operating point is found, and
adc_corner at ff_hot in fast mode runs to its end in both input sets.
