# AALMIC

A 10-bit successive-approximation ADC for the housekeeping channel of a microcontroller: 500 kS/s
from a 16 MHz clock (fast mode) or 50 kS/s from 1.6 MHz (low-power mode), in IHP SG13G2 on
sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C, references 0.15 V and 0.45 V from outside
(full scale 0.3 V, LSB 293 uV). Its DAC is the minimum-capacitor serial charge-sharing DAC: four
equal 2 pF MIM capacitors whatever the resolution. Two hold the search bounds, two form each trial
level by sharing charge, and an auto-zeroed unity-gain buffer copies a bound onto a free
capacitor; the capacitor that held a trial becomes a bound, so each bit takes one copy, one share
and one compare. A conversion is 32 clocks: two to sample, three a bit.

## Block diagram

```
 VIN --[SMP]--+                                         VREFP VREFN
              |  BO (share, compare only: SEL)             |     |
          +---v-----------------+<------------+   +-------v-----v-------------------------+
          | comparator          |             |   | dac_core: C0..C3, 2 pF cap_cmim        |
 VREFN -->| Cs + matched dummy  |             +---| per cap: read (bsw) -> RB, write (bsw)  |
          | top-plate reset     |          BO     |   <- BO, INIT (bsw); six share (bsw)   |
          | 2 PMOS preamp + OOS |                 | RB (shielded by BO) -> buffer (+)      |
          | StrongARM + SR latch|                 | buffer: 2-stage Miller, PMOS in,       |
          +----------+----------+                 |   nulling pair + C_az, FB -> BO        |
                     | D                          +-----------------^----------------------+
          +----------v--------------------------------------------+--+------+
          | sequencer (SystemVerilog; d_cosim in benches)            | swdrv |-- X/XB pairs,
          | CLK RST_N START FAST -> roles, phases, DOUT, EOC         | x 24  |   break-before-make
          +----------------------------------------------------------+-------+
          bias: beta multiplier + start-up; FAST_Q scales the outputs x10 --> buffer, comparator
```

`bsw` is the bootstrapped NMOS switch every DAC, reference and input switch is made of: the
levels span 0.15..0.47 V, where a plain transmission gate does not conduct at the slow corner.
Ports, control lines and the sequence: [doc/interface.md](doc/interface.md); the datasheet,
with its curves and known weaknesses: [doc/datasheet.md](doc/datasheet.md); the review table:
[doc/design_review.rst](doc/design_review.rst).

## Results

All figures are from the schematic view (hand-written SPICE with estimated wire loads); the core
is not drawn yet. "CI run" is `signoff run signoff/aalmic.toml` in a clean clone on 2026-12-23
(the run `.ci/run` makes); adc_corner's figures are from `signoff sim signoff/aalmic.toml
adc_corner` on the same day, after its stop time was corrected. Corners: tt (1.20 V, 27 C),
ss_cold (ss, 1.08 V, -40 C), ff_hot (ff, 1.32 V, 85 C); LP = low-power mode.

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

Every miss stands in `signoff/pending` with its reason. The CI run ends in SIGNOFF OPEN: every
failing item is on that list; nothing is signed off until the last line reads SIGNOFF PASS.
The CI run took 2855 s of wall time on 8 cores.

## Use

Two commands, from the repository's root:

    make adc_tt     # builds the sequencer model, then runs one set of conversions at tt, fast mode
    make test       # the project's tests: measurement code and the sequencer's logic benches

`make bench BENCH=copy CORNER=ss_cold` runs any one bench at one corner; `make signoff` runs the
whole sign-off.

The project needs `signoff`, its sign-off tool (`signoff help`), with ngspice (d_cosim and Icarus's
libvvp), Icarus Verilog, Yosys and the ihp-sg13g2 kit under `$PDK_ROOT`. `signoff run
signoff/aalmic.toml` ends in one verdict line; only **SIGNOFF PASS** is signed off. Rows, cells
and faults not met or not built yet are listed, each with its reason, in `signoff/pending`.

## Layout of the tree

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: bias, bsw, buffer, comparator, dac_core, swdrv, and aalmic (the top netlist) |
| rtl/ | the sequencer in SystemVerilog, its d_cosim wrapper, synthesis to sg13g2_stdcell |
| benches/ | plain ngspice decks, one a bench; seq_charge.py runs the synthesised sequencer on transistors |
| aalmic_py/ | measurement code the benches use (least-squares INL, reversals, code read-out, settling), the behavioural model and its parameter extraction |
| signoff/ | the sign-off configuration, the locked limits (an unchanged copy) and the pending list |
| tests/ | tests of the measurement code and the model (pytest), the sequencer's Icarus benches, planted faults |
| doc/ | block interfaces, the review table, the datasheet and its plots (drawn by doc/plots.py) |
| flow/ | the sequencer through the kit's stock OpenROAD flow |
| notes/ | one note a design failure met, with its cause and fix |
