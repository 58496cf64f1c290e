# Crossings: each block's shortest bench between the corners

**Run:** once, outside CI, with `signoff sim signoff/aalmic.toml BENCH --samples 0 --at fast=1`
at three crossings of process, supply and temperature (ss with 1.08 V and 85 C: `--corner
ss_cold --at temp=85`; ff with 1.08 V and 85 C: `--corner ff_hot --at vdd=1.08`; ff with 1.32 V
and -40 C: `--corner ff_hot --at temp=-40`), and with res and cap at the other extreme from the
transistors (the ss_cold and ff_hot decks rerun with cornerRES and cornerCAP swapped between wcs
and bcs). 2026-12-23 and 24. Views: swdrv, comparator and bias schematic; copy, buf_ac and
startup with the schematic DAC core before the layout was merged.

| bench, figure (limit) | ss 1.08 V 85 C | ff 1.08 V 85 C | ff 1.32 V -40 C | ss, res/cap bcs | ff, res/cap wcs |
|---|---|---|---|---|---|
| swdrv_bbm, gap_ns (1 to 2.5) | 2.70 | 1.92 | 1.01 | 1.89 | 1.51 |
| cmp_offset, vos_mv nominal (0.6) | -0.02 | +0.02 | +0.02 | +0.02 | not run |
| copy, settle_err_lsb (0.5) | 0.75 | 0.61 | 0.10 | 0.37 | 0.59 |
| buf_ac, pm_deg / gain_db | 73.3 / 82.6 | 64.7 / 78.5 | 71.7 / 91.9 | not run | not run |
| startup, t_start_us (10) | 0.007 | 0 | 0 | 0 | 0 |

swdrv has no resistor or capacitor device, so its res/cap runs repeat its corner figures. The
DAC core's own bench, inject, was not run at the crossings.

**Failed:** swdrv's gap at ss, 1.08 V, 85 C (2.70 ns): the delay that sets the gap slows with
temperature at low supply, and at ff, 1.32 V, -40 C the same line leaves 1.01 ns, so the range
leaves no delay that holds both (notes/swdrv-gap-short.md). The copy at the hot, low-supply
crossings and at ff with wcs passives (0.59 to 0.75 LSB): the buffer's loop is tuned at the three
corners only. Both stay in signoff/pending (crossing_swdrv_gap, crossing_copy_settle); no new row
was added.

**buf_ac with C_az floating (2026-12-24):** after C_az's node was drawn alone and the auto-zero
switch split (notes/buffer-caz-float-coupling.md), buf_ac reads the loop gain with C_az floating,
on the extracted core, both modes: gain_db 82.0 / 84.5 dB at ss 1.08 V 85 C (fast / low-power),
78.1 / 80.8 dB at ff 1.08 V 85 C and 90.5 / 85.3 dB at ff 1.32 V -40 C; pm_deg 63.7 / 56.6,
56.8 / 49.1 and 63.8 / 55.3 deg. The phase margin in low-power mode at ff, 1.08 V, 85 C misses 55
as it does at ff_hot (buf_pm in signoff/pending).
