# AALMIC datasheet (first cut, schematic)

10-bit successive-approximation ADC on the four-capacitor serial charge-sharing DAC, IHP SG13G2,
sg13_lv devices. Every figure below comes from the schematic view (hand-written SPICE with
estimated wire loads, junction areas on every device); none is from a drawn or extracted layout,
since the core is not drawn yet. Each names the bench and the run that made it.

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; the sequencer's cells share it |
| VIN | in | analog input, VREFN..VREFP in range; outside it the code clips to 0 or 1023 |
| VREFP, VREFN | in | 0.45 V and 0.15 V from outside; VREFN is also the comparator's and the buffer's auto-zero level |
| CLK | in | 16 MHz (fast) or 1.6 MHz (low-power), 50% duty, matching FAST |
| RST_N | in | asynchronous reset, active low; hold low >= 10 us after VDD |
| START | in | while high, conversions run back to back, 32 clocks each |
| FAST | in | 1 = fast mode (bias x10), 0 = low-power; synchronised every clock |
| DOUT[9:0], EOC | out | code and a one-clock end-of-conversion strobe |

## Operating conditions

| | min | typ | max |
|---|---|---|---|
| VDD | 1.08 V | 1.20 V | 1.32 V |
| temperature | -40 C | 27 C | 85 C |
| conversion rate, fast / low-power | | 500 / 50 kS/s | |
| clocks a conversion | | 32 | |

## Performance

From the schematic view. "CI run" is `signoff run signoff/aalmic.toml` in a clean clone on
2026-12-23; adc_corner's figures are from `signoff sim signoff/aalmic.toml adc_corner` the same
day. Corners: tt (1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ff_hot (ff, 1.32 V, 85 C); LP =
low-power mode.

| row | limit | figure | state |
|---|---|---|---|
| adc_tt_inl: 11 inputs, tt, fast | <= 3 LSB | 1.04 LSB (CI run) | met |
| adc_clip_low / adc_clip_high: VIN 0.05 V / 0.55 V | 0 / 1023 | 0 / 1023 (CI run) | met |
| adc_corner_inl: 5 inputs, every corner and mode | <= 6 LSB | 0.37 to 1.88 LSB; 12.4 LSB at ff_hot LP (hold droop) | missed at ff_hot LP |
| adc_corner_reversals | 0 | 0 at every corner and mode | met |
| cmp_offset: \|mean\| + 3 sigma, 30 samples | <= 0.6 mV | 0.17 to 0.55 mV (worst ff_hot LP) (CI run) | met |
| buf_pm: copy and share loads, 0.15 and 0.45 V | >= 55 deg | 56.6 (ff_hot LP) to 75.6 deg (CI run) | met |
| buf_gain | >= 75 dB | 71.2 dB at ff_hot fast; 78.0 to 86.7 dB elsewhere (CI run) | missed at ff_hot fast |
| buf_bw (reported) | | 22.2 MHz ss_cold fast, 5.4 MHz ss_cold LP (CI run) | |
| copy_settle: full-scale copy, one clock, fast | <= 0.5 LSB | 0.10 (tt), 0.11 (ff_hot), 1.11 LSB (ss_cold) (CI run) | missed at ss_cold |
| bias_startup: 1 us and 100 us ramps | <= 10 us | 0.12 us worst (ss_cold LP) (CI run) | met |
| idd_fast / idd_lp, tt | <= 600 / 70 uA | 379 / 47 uA (CI run: analog 349 / 44 uA with the sequencer co-simulated, plus the sequencer 59.4 pC a conversion, scaled from an 8-clock transistor run of its synthesised netlist, and 0.07 uA leakage) | met |
| model_dnl: code density, ss_cold | +-0.9 LSB, no missing code | fast +1.66 / -0.61 LSB, 0 missing; LP +4.18 / -1.00 LSB, 134 missing (CI run) | missed |
| model_agree: model against transistors, 5 inputs | <= 2 LSB | 1 LSB (tt fast) to 33 LSB (ff_hot LP) | missed |
| injection (reported): error left by one read, share or copy | | 95 to 279 uV; droop over a LP conversion 1.17 mV at ff_hot (CI run) | |
| logic_failures / logic_reset_unknown | 0 / 0 | 0 / 0 (CI run) | met |
| flow: route violations, slack slow / fast | 0, >= 0 ns | 0, +0.304 / +0.098 ns (CI run) | met |
| swdrv_gap (project): break-before-make | 1 to 2.5 ns | 1.51 (ff_hot) to 1.89 ns (ss_cold) (CI run) | met |
| copy_offset (project): copy error after auto-zero, 30 samples, ss_cold | +-0.3 LSB | +1.07 / -0.54 LSB (CI run) | missed |
| model_sndr (stretch) | >= 56 dB | no bench yet | |
| core_area (reported) | | not drawn yet | |

Supply current at tt splits as: analog blocks and their driver lines 349 uA fast / 44 uA
low-power (whole ADC, sequencer co-simulated, mean over one conversion), sequencer 59.4 pC a
conversion (29.7 uA at 500 kS/s, 3.0 uA at 50 kS/s; an estimate scaled from an 8-clock
transistor-level run of its synthesised netlist) and 0.07 uA of leakage.

## Curves

![bias start-up](img/startup.png)

![linearity at tt](img/adc_tt_inl.png)

The plots are drawn by doc/plots.py from the run folders that `signoff sim` leaves; each title
names its bench, corner and view.

## Known weaknesses

- Charge left on the held capacitors. Every switch is a bootstrapped NMOS with a dummy on its
  capacitor side; what is left per event (`inject`, `model_dnl`'s parameters) is tens of uV on
  2 pF, and a constant charge on a held bound is not an offset in this DAC: it moves every later
  trial of a code path. The read bus's capacitance that does not follow it (k_read = Cp/C) adds
  about 510 k_read LSB of DNL.
- Hold droop at ff_hot in low-power mode: short-channel switches held off with VGS = -0.15 V leak
  about 14 pA/um at 85 C; a held capacitor sees several um of them.
- The comparator's noise estimate from .noise is over its 50 uV line (about 85 to 130 uV).
