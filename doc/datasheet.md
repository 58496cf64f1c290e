# AALMIC datasheet

## 1. Description

AALMIC is a 10-bit successive-approximation ADC for the housekeeping channel of a
microcontroller, in IHP SG13G2 on sg13_lv devices. It converts at 500 kS/s from a 16 MHz clock
(fast mode) or at 50 kS/s from 1.6 MHz (low-power mode), 32 clocks a conversion. Its DAC is the
four-capacitor serial charge-sharing DAC: four equal 2 pF MIM capacitors, of which two hold the
search bounds and two form each trial by sharing charge, with an auto-zeroed unity-gain buffer
that copies a bound onto the free capacitor. Each bit takes one copy, one share and one compare.

Every figure in this datasheet names the run that made it and its view: the schematic
(hand-written SPICE), the extracted layout of the drawn DAC core (capacitance extracted by Magic,
the other blocks from their SPICE), or the behavioural model. "CI run" is `.ci/run` in a clean
clone of commit 51cf023 with an empty HOME on 2026-12-24 (later commits change documents, notes,
the pending list and plots only); its table is build/signoff/aalmic/spec/table.md.

## 2. Pins

The pins of the macro are listed below.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; the sequencer's standard cells share it |
| VIN | in | analog input, VREFN to VREFP in range; outside it the code clips to 0 or 1023; source resistance as in section 3 |
| VREFP, VREFN | in | 0.45 V and 0.15 V from outside; VREFN is also the comparator's and the buffer's auto-zero level |
| CLK | in | 16 MHz (fast) or 1.6 MHz (low-power), 50% duty, matching FAST |
| RST_N | in | asynchronous reset, active low |
| START | in | while high, conversions run back to back, 32 clocks each |
| FAST | in | 1 = fast mode (bias x10), 0 = low-power; synchronised every clock |
| DOUT[9:0], EOC | out | code and a one-clock end-of-conversion strobe |

## 3. Operating conditions

The ADC is specified over the following conditions.

| condition | min | typ | max |
|---|---|---|---|
| VDD | 1.08 V | 1.20 V | 1.32 V |
| temperature | -40 C | 27 C | 85 C |
| conversion rate, fast / low-power | | 500 / 50 kS/s | |
| RST_N low after VDD is up, fast / low-power | 2 / 10 us | | |
| VIN source resistance | | | 1 kOhm |

After RST_N rises the sequencer stays in the sample state for eight clocks and starts the first
conversion at the ninth rising edge; that conversion is valid (row adc_first_conversion).

## 4. Design

### 4.1 DAC

The four capacitors are 2 pF each (kT/C 45 uV rms). In the layout each is four units of
18.25 um square in a common-centroid array with a dummy ring, so the share ratio does not follow
a gradient. Reads go onto a read bus RB that only the buffer's input sees, shielded by BO, so that
a read moves the read capacitor by k_read = Cp(RB)/C times the step on RB.

### 4.2 Switches

Every switch is a bootstrapped NMOS (cell bsw). The bootstraps of the read, write and share
switches draw their charge from BO; INIT's from its reference. No switch has a MOS dummy: the
bootstrapped device's opening charge is nearly independent of level, and a plain dummy's is not,
so each switch's charge is cancelled by a small capacitor from its own ENB line to its capacitor
node, drawn as metal overlap. The widths and couplings below were trimmed on `inject` at tt
(schematic).

| switch | width | coupling ENB to node | reason |
|---|---|---|---|
| read | 0.3 um | 0.25 fF | narrower reads did not settle across 0.3 V at ss_cold |
| write | 1 um | 0.816 fF | settles the copy in a clock; charge and droop |
| INIT | 0.8 um | 0.707 fF | settles the sample phase to within 1 LSB at ss_cold |
| share | 0.3 um | none | a pair of 2 pF in series settles in a clock |

### 4.3 Comparator select

SEL puts the comparator's sampling capacitor on BO from the falling edge of the share clock to
the end of the compare. BO has then left the copied bound for the trial, so the top plate stays
within VCM +- 0.15 V for inputs in range.

### 4.4 Buffer

The buffer is a two-stage Miller amplifier with a PMOS input pair folded into regulated NMOS
cascodes. A nulling pair at half the input pair's gm works on the 1 pF capacitor C_az, which takes
the null in the sample phase and floats for the rest of the conversion. Whatever couples onto C_az
from a node that follows the output becomes a gain error of every copy, so its node is drawn
alone: one track between VSS lines from the nulling device's gate to C_az and the auto-zero
switches. The auto-zero switch is two devices in series whose middle node is tied to VAZ while
they are open, so that the output's steps do not reach C_az through the switch's own
drain-source capacitance. In the extracted core of the CI run C_az carries 0.005 fF to the
output.

### 4.5 Reset

RST_N clears the sequencer at once; FAST_Q follows FAST while RST_N is low and for the eight
release clocks, so the bias, the buffer's auto-zero and the comparator's stored offset settle in
the mode that will be used. Later, FAST is synchronised every clock; a change of it aborts a
running conversion without EOC and spends one 32-clock slot in the sample state.

## 5. Performance

The table gives each row of the specification and of the project with its limit and the CI
run's figure (2026-12-24, 4083 s on 8 cores). The whole-ADC, inject, copy and buf_ac benches run
on the extracted DAC core; the comparator, bias and swdrv are schematic. Corners: tt (1.20 V,
27 C), ss_cold (ss, 1.08 V, -40 C), ff_hot (ff, 1.32 V, 85 C); LP is low-power mode.

| row | limit | figure (CI run) | state |
|---|---|---|---|
| adc_tt_inl: 11 inputs, tt, fast | <= 3 LSB | 2.36 LSB | met |
| adc_clip_low / adc_clip_high | 0 / 1023 | 0 / 1023 | met |
| adc_corner_inl: two sets of 5 inputs, every corner and mode | <= 6 LSB | 0.67 to 2.2 LSB | met |
| adc_corner_reversals | 0 | 0 | met |
| adc_first_conversion (project) | <= 1 LSB | 0 to 1 LSB | met |
| cmp_offset: \|mean\| + 3 sigma, 30 samples | <= 0.6 mV | 0.15 to 0.47 mV; 2 samples at ss_cold LP without a trip point | open |
| cmp_path_offset (project): code path of 0.441 V, ff_hot LP | +-0.15 mV | 1.19 mV | missed |
| buf_pm | >= 55 deg | 49.8 (ff_hot LP) to 64.8 deg | missed at ff_hot LP |
| buf_gain, C_az floating | >= 75 dB | 78.5 (ff_hot fast) to 88.2 dB | met |
| buf_bw (reported) | | 8.7 to 40.0 MHz | |
| copy_settle: full-scale copy, one clock, fast | <= 0.5 LSB | 0.124 (tt), 0.352 (ff_hot), 2.26 LSB (ss_cold) | missed at ss_cold |
| copy_offset_max / _min (project), 30 samples, ss_cold | +-0.3 LSB | no value: 17 of 30 samples fail at 0.45 V | missed |
| bias_startup | <= 10 us | 0.23 us worst (ss_cold LP) | met |
| idd_fast / idd_lp, tt | <= 600 / 70 uA | 426.9 / 55.7 uA | met |
| model_dnl: code density, ss_cold | +-0.9 LSB | fast +3.13 / -0.87 LSB, LP +2.32 / -0.94 LSB | missed |
| model_missing_codes, ss_cold | 0 | 0 | met |
| model_agree, first input set | <= 2 LSB | 3 to 6 LSB | missed |
| injection (reported): largest error one event leaves | | 1044 to 1295 uV | |
| inject_init (project) | <= 1 LSB | 0.33 to 0.49 LSB | met |
| logic_failures / logic_reset_unknown | 0 / 0 | 0 / 0 | met |
| flow: route violations, slack slow / fast | 0, >= 0 ns | 0, +0.390 / +0.131 ns | met |
| swdrv_gap (project) | 1 to 2.5 ns | 1.51 to 1.89 ns | met |
| core_area (reported) | | 103,872 um2 | |
| model_sndr (stretch) | >= 56 dB | no bench yet | |

Every missed or open row stands in signoff/pending with its reason; the run ends in SIGNOFF OPEN.

The two input sets of adc_corner are 0.159, 0.231, 0.303, 0.372 and 0.441 V (0.03 to 0.97 of full
scale) and 0.18, 0.24, 0.30, 0.36 and 0.42 V, which land on the codes just above mid-scale. Each
set is judged against its own least-squares line, as listed below (CI run, LSB).

| corner | fast, first set | fast, second set | LP, first set | LP, second set |
|---|---|---|---|---|
| tt | 0.97 | 1.6 | 1.37 | 1.4 |
| ss_cold | 1.57 | 2.2 | 0.67 | 1.4 |
| ff_hot | 1.37 | 1.4 | 1.38 | 1.3 |

buf_gain is read with C_az floating on its own capacitance, as it does through every copy and
share. The loop is run with C_az floating and with C_az held, and the cost of the float,
|1/T_float - 1/T_held|, is read over the band of a hold (from 1/(2 pi 32 tck) up a decade) and
added to the held loop's DC error. That cost is 2.9 to 23.5 ppm (caz_err_ppm), so the held loop's
own gain sets the worst figure: 78.7 dB at ff_hot fast, where buf_gain is 78.5 dB.

![linearity of the two input sets](img/adc_corner_inl.png)

## 6. Static-error budget

The model's code-density DNL at ss_cold is listed term by term below: each term alone, with its
value from this corner's runs on the extracted core (`model_dnl` in the CI run). The copy error
comes from copy_offset at nominal devices.

| term | value at ss_cold, fast / LP (extracted) | DNL with that term alone, fast / LP |
|---|---|---|
| e_copy, copy error against level | -0.13 to -0.21 mV / -0.36 to -0.44 mV | +0.73 / +1.47 LSB (136 missing codes in LP) |
| k_read, read disturb | 4.25e-3 / 3.47e-3 | +2.14 / +1.74 LSB |
| q_copy, write residue | +293 / +288 uV, +296 / +160 uV at 0.15 / 0.45 V | +1.00 / +0.97 LSB |
| q_read, read residue | +28.4 / -0.1 uV, +11.0 / +6.7 uV | 0.52 / 0.25 LSB |
| q_share, share residue | +2.7 / +10.0 uV, +1.0 / +18.7 uV | 0.06 / 0.13 LSB |
| cap_err, share ratio (bound) | +-1.5e-4 | 0.02 LSB |
| leakage | within the hold | 0.02 / 0.03 LSB |

All terms together give +3.13 / -0.87 LSB in fast mode and +2.32 / -0.94 LSB in low-power mode
against +-0.9 LSB, with no missing code. The read disturb of the drawn read bus is now the
largest term.

## 7. Injection per event

Charge injection is the design's known weakness: every charge a switch leaves on a held
capacitor moves every later trial of a code path. The first table gives what one event leaves on
a 2 pF capacitor at 0.15 V and 0.45 V, from `signoff sim signoff/aalmic.toml inject` on the
schematic with the coupling capacitors as trimmed (2026-12-23), in uV.

| event | tt fast | tt LP | ss_cold fast | ss_cold LP | ff_hot fast | ff_hot LP |
|---|---|---|---|---|---|---|
| read | -0.3 / -0.3 | +5.3 / +3.7 | -8.2 / -1.7 | +5.8 / -0.1 | +2.9 / +4.0 | +46.8 / +18.1 |
| write | +45.7 / -43.9 | +46.0 / -46.2 | +76.8 / -8.1 | +76.7 / +0.2 | +6.3 / -124.3 | -17.5 / -123.6 |
| share | -6.9 / +4.7 | -3.0 / +7.9 | -11.1 / +0.9 | -10.5 / -0.4 | +4.1 / +15.2 | +43.9 / +19.1 |
| k_read up / down (1e-3) | 1.33 / 1.60 | 0.77 / 1.18 | 1.41 / 1.64 | 0.75 / 0.97 | 1.38 / 1.79 | 0.79 / 1.38 |
| INIT error (LSB) | 0.06 | 0.07 | 0.23 | 0.24 | 0.31 | 0.25 |
| droop, worst DAC node, 30 clocks | 1.4 | 20 | 0 | 0.1 | 97 | 270 |
| droop of C_az, 30 clocks | 17 | 133 | 0.1 | 17 | 102 | 1302 |

On the extracted core the same bench gives the following (CI run). The drawn read bus carries
about 9 fF to fixed nodes, three times the schematic's, and the drawn couplings leave the write
about +0.3 mV: the couplings were trimmed on the schematic and not yet on the extracted core.

| event | tt fast | tt LP | ss_cold fast | ss_cold LP | ff_hot fast | ff_hot LP |
|---|---|---|---|---|---|---|
| read | +15.1 / +13.3 | +16.6 / +15.0 | +28.4 / -0.1 | +11.0 / +6.7 | +29.3 / +22.2 | +40.7 / +23.0 |
| write | +337.6 / +234.6 | +356.3 / +201.6 | +293.1 / +288.2 | +296.2 / +160.2 | +315.3 / +240.8 | +343.2 / +159.8 |
| share | +6.9 / +25.3 | +6.7 / +24.9 | +2.7 / +10.0 | +1.0 / +18.7 | +23.3 / +32.2 | +50.0 / +26.9 |
| k_read up / down (1e-3) | 4.00 / 4.29 | 3.50 / 3.91 | 4.15 / 4.35 | 3.31 / 3.63 | 4.16 / 4.45 | 3.80 / 4.32 |
| INIT error (LSB) | 0.45 | 0.44 | 0.33 | 0.37 | 0.47 | 0.49 |
| droop, worst DAC node / C_az, 30 clocks | 5.8 / 17.5 | 13.9 / 114 | 5.7 / 2.1 | 16.5 / 5.7 | 34.8 / 134 | 260.7 / 1087 |

## 8. Supply current

The supply current at tt splits as follows (CI run, supply bench): the analog blocks and their
driver lines 394.8 uA in fast mode and 52.5 uA in low-power mode (whole ADC with the sequencer
co-simulated, mean over the second conversion after reset), and the sequencer 64.0 pC a
conversion, 32.0 uA at 500 kS/s and 3.2 uA at 50 kS/s, an estimate scaled from an 8-clock
transistor run of its synthesised netlist, plus 0.08 uA of leakage. The totals are 426.9 uA and
55.7 uA.

## 9. Layout

The DAC core with its buffer is drawn by one Magic Tcl script (layout/dac_core.tcl) on the
kit's device generators; `make layout` writes build/gds/dac_core.gds in about 3 s. Each 2 pF
capacitor is four units of 18.25 um square; the 16 units sit common-centroid in a 6 x 6 array
whose outer ring is dummy units on VSS. The switches sit along one shielded bus channel, the read
bus runs between BO lines, the buffer's input pair is interleaved ABBA, and C_az's node runs
alone between VSS lines. Figures from `signoff run signoff/dac_core.toml` in the CI run are listed
below.

| item | figure |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS | match, 295 devices in each netlist (netgen) |
| extracted wiring capacitance | 2954 fF |
| area, bounding box (dac_core.area_um2) | 103,870 um2 |
| planted fault, one capacitor unit off its node | caught by LVS |

![DAC core layout](img/dac_core_layout.png)

## 10. Curves

The plots are drawn by doc/plots.py from the CI run's folders; each title names its bench,
corner and view. The linearity of adc_corner's two input sets is in section 5.

![bias start-up](img/startup.png)

![linearity at tt](img/adc_tt_inl.png)

## 11. Known weaknesses

- Read disturb. The read bus of the drawn core carries about 9 fF to fixed nodes against a 1 fF
  budget, so a read moves the read capacitor by 3.3e-3 to 4.5e-3 of the step on RB (1.7 to
  2.1 LSB of DNL over a code path, the largest term of section 6). The schematic's 1.4e-3 to
  1.8e-3 already missed the 0.5e-3 line.
- The couplings that replace the dummies were trimmed on the schematic. On the extracted core the
  write leaves about +0.3 mV, and on the schematic the write residue still moves by 90 to 125 uV
  across the range.
- The comparator's offset on the code path at ff_hot in low-power mode is 1.19 mV: its top plate
  drifts while it holds for 20 us at 85 C.
- The buffer's copy error over mismatch at ss_cold: 17 of 30 samples fail at 0.45 V, where its
  tail runs out of headroom, and the others spread from -1.1 to +0.74 LSB there.
- The copy settles to 2.26 LSB at ss_cold on the extracted core, against 0.5.
- Hold droop of C_az at ff_hot in low-power mode is 1.09 mV a conversion, against 0.3 mV.
