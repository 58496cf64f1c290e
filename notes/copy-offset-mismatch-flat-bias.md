# Copy error over mismatch at ss_cold with the flat bias, and operating points that fail

**What failed.** `signoff sim ... copy_offset --corner ss_cold --samples 30` (schematic): 11 of 30
samples stopped at the transient's initial operating point (at the first level in 6 of them),
so both rows have no value. On the 19 that ran: err_max |mean| + 3 sigma 5.99 LSB (mean +1.34,
sigma 1.55), err_min 0.46 LSB. The error rises with level in every sample (worst sample: 0.00,
+0.35, +1.07, +5.94 LSB at 0.15, 0.25, 0.35, 0.45 V); the nominal circuit gives +0.51 at 0.45 V.

**Cause.** The tail's current falls with the input level (0.5 um tail at 0.1 V of VSD at 0.45 V,
ss_cold, where the flat bias now puts 1.85 times the old current), and mismatch between the two
folding branches turns that common-mode change into offset that the auto-zero at 0.15 V does not
see. The operating point: every switch is open at t = 0, the DAC and bootstrap nodes float, and
Newton fails for some mismatch draws despite the bias's starting guesses and 1 TOhm shunts.

**Next.** A tail with more output resistance that keeps the low-power phase margin (see the tail
note), and a start from a supply ramp or from .ic values rather than a bare operating point.

**Second attempt.** The sample phase's switches closed from t = 0 instead of open: the operating
point then solved for the sample that had failed first, but 8 of 30 samples still failed, every
one at the 0.45 V level (`signoff sim signoff/aalmic.toml copy_offset --corner ss_cold --samples
30`, schematic). On the 22 that ran: err_max |mean| + 3 sigma 3.25 LSB (mean +0.89, sigma 0.79),
err_min 0.67 LSB (mean -0.06, sigma 0.20); at 0.35 V the error already reaches +0.87 LSB in the
sample that fails at 0.45 V. The failures go with the tail's headroom at 0.45 V and ss_cold, the
same cause as the error: the rows stay in signoff/pending.
