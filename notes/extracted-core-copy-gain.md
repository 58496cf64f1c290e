# The extracted core: copy gain error, and a run that stops at ff_hot

**Failed:** on the extracted DAC core (CI run, 2026-12-24) adc_tt_inl is 3.73 LSB against 3
(0.45 LSB on the schematic core): the codes run high at the top of the range (1019 for an ideal
1002.5). The model's copy_offset runs at nominal devices give a copy error of -1.2 to -7.9 LSB
over 0.15 to 0.45 V at ss_cold, low-power, about -0.7% of the level, and the 0.45 V level fails
its operating point at ss_cold in fast mode. adc_corner at ff_hot in fast mode stops at 7.38 us
with "timestep too small" and a singular matrix at the inner node of an extracted rppd
resistor; the same run without KLU stops at the same time.

**Cause (estimate from the extracted capacitances, not isolated by a run):** RB couples about
11 fF to FB and 9 fF to fixed nodes in the layout. FB sits at VAZ during auto-zero and follows BO
after it, so the first copy after a sample phase and every later step of BO move the charge on
RB, and with it the capacitor being read, by about C(RB-FB)/C times the step: 0.55% of the
level, the size of the gain error seen. The stopped run was not analysed further.

**Fix:** none landed. The read bus needs its route away from FB and the read switches' shared
RB-side diffusion (about 1 fF is the budget), then the couplings need trimming again on the
extracted core. All of it is in signoff/pending.
