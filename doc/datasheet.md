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
the other blocks from their SPICE), or the behavioural model. "CI run" is `signoff run` on
signoff/aalmic.toml in a clean clone of the commit this datasheet belongs to, as `.ci/run` runs
it; its table is build/signoff/aalmic/spec/table.md.

## 2. Pins

The pins of the macro are listed below.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; the sequencer's standard cells share it |
| VIN | in | analog input, VREFN to VREFP in range; outside it the code clips to 0 or 1023 |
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

### 4.4 Reset

RST_N clears the sequencer at once; FAST_Q follows FAST while RST_N is low and for the eight
release clocks, so the bias, the buffer's auto-zero and the comparator's stored offset settle in
the mode that will be used. Later, FAST is synchronised every clock; a change of it aborts a
running conversion without EOC and spends one 32-clock slot in the sample state.

## 5. Performance

@@PERF

## 6. Static-error budget

@@BUDGET

## 7. Injection per event

@@INJECT

## 8. Supply current

@@SUPPLY

## 9. Layout

@@LAYOUT

## 10. Curves

@@CURVES

## 11. Known weaknesses

@@WEAK
