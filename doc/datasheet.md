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
clone of commit 2a517c6 on 2026-12-24 (later commits change documents, notes, the pending list
and plot titles only); its table is build/signoff/aalmic/spec/table.md.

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
drain-source capacitance. In the extracted core C_az carries 0.005 fF to the output.

### 4.5 Reset

RST_N clears the sequencer at once; FAST_Q follows FAST while RST_N is low and for the eight
release clocks, so the bias, the buffer's auto-zero and the comparator's stored offset settle in
the mode that will be used. Later, FAST is synchronised every clock; a change of it aborts a
running conversion without EOC and spends one 32-clock slot in the sample state.

## 5. Performance

The table gives each row of the specification and of the project with its limit and the CI
run's figure (2026-12-24, 3555 s on 8 cores). The whole-ADC, inject, copy and buf_ac benches run
on the extracted DAC core; the comparator, bias and swdrv are schematic. Corners: tt (1.20 V,
27 C), ss_cold (ss, 1.08 V, -40 C), ff_hot (ff, 1.32 V, 85 C); LP is low-power mode.

| row | limit | figure (CI run) | state |
|---|---|---|---|
| adc_tt_inl: 11 inputs, tt, fast | <= 3 LSB | 3.73 LSB | missed |
| adc_clip_low / adc_clip_high | 0 / 1023 | 0 / 1023 | met |
| adc_corner_inl: 5 inputs, every corner and mode | <= 6 LSB | 1.75 to 4.37 LSB; no value at ff_hot fast (run stops) | open |
| adc_corner_reversals | 0 | 0; no value at ff_hot fast | open |
| adc_first_conversion (project) | <= 1 LSB | 0 LSB; no value at ff_hot fast | open |
| cmp_offset: \|mean\| + 3 sigma, 30 samples | <= 0.6 mV | 0.15 to 0.47 mV; 2 samples at ss_cold LP without a trip point | open |
| cmp_path_offset (project): code path of 0.441 V, ff_hot LP | +-0.15 mV | 1.19 mV | missed |
| buf_pm | >= 55 deg | 49.5 (ff_hot LP) to 64.9 deg | missed at ff_hot LP |
| buf_gain | >= 75 dB | 78.6 (ff_hot fast) to 92.0 dB | met |
| buf_bw (reported) | | 8.7 to 40.7 MHz | |
| copy_settle: full-scale copy, one clock, fast | <= 0.5 LSB | 0.067 (tt), 0.75 (ff_hot), 2.06 LSB (ss_cold) | missed |
| copy_offset_max / _min (project), 30 samples, ss_cold | +-0.3 LSB | no value: 21 of 30 samples fail their operating point at 0.45 V | missed |
| bias_startup | <= 10 us | 0.22 us worst (ss_cold LP) | met |
| idd_fast / idd_lp, tt | <= 600 / 70 uA | 426.8 / 55.7 uA | met |
| model_dnl: code density, ss_cold | +-0.9 LSB, no missing code | LP +7.19 / -1.00 LSB, 446 missing; fast no value | missed |
| model_agree | <= 2 LSB | 4 to 8 LSB; no value at ss_cold and ff_hot fast | missed |
| injection (reported): largest error one event leaves | | 1119 to 1417 uV | |
| inject_init (project) | <= 1 LSB | 0.33 to 0.48 LSB | met |
| logic_failures / logic_reset_unknown | 0 / 0 | 0 / 0 | met |
| flow: route violations, slack slow / fast | 0, >= 0 ns | 0, +0.390 / +0.131 ns | met |
| swdrv_gap (project) | 1 to 2.5 ns | 1.51 to 1.89 ns | met |
| core_area (reported) | | 103,872 um2 | |
| model_sndr (stretch) | >= 56 dB | no bench yet | |

Every missed or open row stands in signoff/pending with its reason; the run ends in SIGNOFF OPEN.
On the schematic core (before the layout was merged, `signoff sim`, 2026-12-23) adc_corner gave
0.37 LSB at ss_cold fast and 2.42 LSB at ff_hot LP, and the copy settled to 0.125 / 0.115 /
0.304 LSB; the drawn core's wiring is what moves these rows.

## 6. Static-error budget

The model's code-density DNL at ss_cold in low-power mode is listed term by term below: each
term alone, with its value from this corner's runs on the extracted core (`model_dnl` in the CI
run). The copy error comes from copy_offset at nominal devices; at ss_cold in fast mode that run
fails at 0.45 V, so the fast column is empty, and ff_hot's model_dnl was not run on the final
tree.

| term | value at ss_cold, LP (extracted) | DNL with that term alone |
|---|---|---|
| e_copy, copy error against level | -1.25 / -3.39 / -5.58 / -7.85 LSB at 0.15 / 0.25 / 0.35 / 0.45 V | +7.42 / -1.00 LSB, 511 missing |
| k_read, read disturb | 3.7e-3 | +1.87 / -0.04 LSB |
| q_copy, write residue | +296 / +161 uV at 0.15 / 0.45 V | +0.97 / -0.95 LSB |
| q_read, read residue | +10.7 / +0.9 uV | +0.20 / -0.20 LSB |
| q_share, share residue | +1.0 / +19.9 uV | +0.13 / -0.13 LSB |
| cap_err, share ratio (bound) | +-1.5e-4 | +0.02 / -0.02 LSB |
| leakage | within the hold | +0.02 / -0.02 LSB |

All terms together give +7.19 / -1.00 LSB with 446 missing codes against +-0.9 LSB.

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

On the extracted core the same bench gives the following (`signoff sim signoff/aalmic.toml
inject`, 2026-12-24). The drawn read bus carries about 9 fF to fixed nodes, three times the
schematic's, and the drawn couplings leave the write about +0.3 mV: the couplings were trimmed on
the schematic and not yet on the extracted core.

| event | ss_cold fast | ff_hot LP |
|---|---|---|
| read | +28 / -11 | +40.8 / +15.2 |
| write | +291.1 / +277.5 | +335.9 / +163.4 |
| share | +2.5 / +7.1 | +50.1 / +28.0 |
| k_read up / down (1e-3) | 4.43 / 4.70 | 4.07 / 4.64 |
| INIT error (LSB) | 0.33 | 0.48 |
| droop, worst DAC node / C_az, 30 clocks | 5.1 / 19.3 | 234.7 / 1396.7 |

## 8. Supply current

The supply current at tt splits as follows (CI run, supply bench): the analog blocks and their
driver lines 394.7 uA in fast mode and 52.4 uA in low-power mode (whole ADC with the sequencer
co-simulated, mean over the second conversion after reset), and the sequencer 64.0 pC a
conversion, 32.0 uA at 500 kS/s and 3.2 uA at 50 kS/s, an estimate scaled from an 8-clock
transistor run of its synthesised netlist, plus 0.08 uA of leakage. The totals are 426.8 uA and
55.7 uA.

## 9. Layout

The DAC core with its buffer is drawn by one Magic Tcl script (layout/dac_core.tcl) on the
kit's device generators; `make layout` writes build/gds/dac_core.gds in about 3 s. Each 2 pF
capacitor is four units of 18.25 um square; the 16 units sit common-centroid in a 6 x 6 array
whose outer ring is dummy units on VSS. The switches sit along one shielded bus channel, the read
bus runs between BO lines, and the buffer's input pair is interleaved ABBA. Figures from
`signoff run signoff/dac_core.toml` (2026-12-24) are listed below.

| item | figure |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS | 247 devices and 46 ports match |
| extracted wiring capacitance | 2963 fF |
| area, bounding box (dac_core.area_um2) | 103,870 um2 |
| planted fault, one capacitor unit off its node | caught by LVS |

![DAC core layout](img/dac_core_layout.png)

## 10. Curves

The plots are drawn by doc/plots.py from the CI run's folders; each title names its bench,
corner and view.

![bias start-up](img/startup.png)

![linearity at tt](img/adc_tt_inl.png)

## 11. Known weaknesses

- Read disturb. The read bus of the drawn core carries about 9 fF to fixed nodes against a 1 fF
  budget, so a read moves the read capacitor by about 4.5e-3 of the step on RB (about 2.3 LSB of
  DNL over a code path). The schematic's 1.4e-3 to 1.8e-3 already missed the 0.5e-3 line.
- The couplings that replace the dummies were trimmed on the schematic. On the extracted core the
  write leaves about +0.3 mV, and on the schematic the write residue still moves by 90 to 125 uV
  across the range.
- The comparator's offset on the code path at ff_hot in low-power mode is 1.19 mV: its top plate
  drifts while it holds for 20 us at 85 C.
- The buffer's copy error over mismatch at ss_cold grows with level (3.25 LSB |mean| + 3 sigma at
  the most positive), and its tail runs out of headroom at 0.45 V there.
- The copy settles to 2.06 LSB at ss_cold on the extracted core, against 0.5.
- Hold droop of C_az at ff_hot in low-power mode is 1.3 to 1.4 mV a conversion, against 0.3 mV.
