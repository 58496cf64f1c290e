# First conversion after reset at ss_cold

**Failed:** with RST_N low for 2 us in fast mode, the first conversion at ss_cold came out +3 to
+5 LSB off, later conversions of the same input within 1.4 LSB, and one first conversion made a
code reversal with the next input.

**Cause:** the sequencer started the first conversion at the third rising edge after RST_N
rose, so the first sample phase began two clocks after the switch lines' first edges out of
reset. Which of the nodes set during reset (the bias pin, the buffer's auto-zero loop, the
comparator's stored offset) had not settled again by then was not isolated; eight clocks were
enough at ss_cold (run below).

**Fix:** the sequencer stays in the sample state for eight clocks after RST_N rises and starts
the first conversion at the ninth rising edge (FAST_Q follows FAST through them). The
datasheet's reset time is 2 us in fast mode and 10 us in low-power mode, and adc_corner, adc_tt
and supply use it. adc_corner converts its first input again at the end of the run, and the row
adc_first_conversion holds |first code - last code| to 1 LSB at every corner and mode.

**Run:** `signoff sim signoff/aalmic.toml adc_corner --corner ss_cold --at fast=1`, schematic:
codes 29, 276, 522, 759, 995 and 29 again for the repeat (first_err_lsb 0, inl 0.37 LSB).
