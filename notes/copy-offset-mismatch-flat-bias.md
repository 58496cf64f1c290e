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
