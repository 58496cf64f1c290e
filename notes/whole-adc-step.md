# Time step of the whole-ADC benches

**Failed:** the whole-ADC benches ran at a largest step of T/300 and reltol 1e-4: adc_corner took
up to 20 minutes a run and 97 CPU-minutes in all, adc_tt 28.5 minutes in one run, over the
15-minute line for one simulation.

**Cause:** the step is set by the truncation error at the switch edges and by the largest step
between them (about 160 points a clock at T/100); each point costs about 25 ms for the 650 PSP
devices of the ADC. abstol = 1e-10 and vntol = 1e-5 saved nothing (311 s against 313 s for the
first 74 clocks at ss_cold); reltol 1e-3 saved 15%, T/50 29%, both together 43%. The KLU
solver (`.option klu`) then took 135 s against 177 s for the same 6881 time points.

**Fix:** a largest step of T/50 with reltol 1e-3 in fast mode and 3e-4 in low-power mode, with
KLU (adc_corner, adc_tt, supply). Runs of adc_corner, schematic, 2026-12-23:

| corner, mode | step, reltol | codes of the six inputs | run time |
|---|---|---|---|
| ss_cold fast | T/100, 3e-4 | 29 276 522 759 995 29 | 20.7 min |
| ss_cold fast | T/50, 1e-3 | 29 276 522 759 995 29 | 13.7 min |
| ff_hot low-power | T/100, 3e-4 | 27 278 526 759 997 27 | 17.9 min |
| ff_hot low-power | T/50, 1e-3 | 28 279 526 759 999 27 | 13.2 min |
| ff_hot low-power | T/50, 3e-4 | 27 278 526 759 997 27 | 15.3 min |

In fast mode the codes did not change at half the step and a third of the reltol. In low-power
mode reltol 1e-3 moved codes by up to 2, and T/50 against T/100 at 3e-4 moved none, so that mode
keeps 3e-4. Run times are wall times with the machine loaded by other runs, without KLU; all
were made with the switch section before its rewrite (MOS dummies), the same circuit in each pair.
