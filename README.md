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

The DAC core with its buffer is drawn (layout/dac_core.tcl) and passes DRC and LVS; every bench
of the ADC runs on its extracted netlist, the other blocks on their SPICE. Figures from the CI
run (`.ci/run` in a clean clone of commit 51cf023 with an empty HOME, 2026-12-24, 4083 s wall on
8 cores); the datasheet gives every row and the static-error budget.

| row | limit | CI run (extracted DAC core) | state |
|---|---|---|---|
| adc_tt_inl, 11 inputs, tt fast | <= 3 LSB | 2.36 LSB | met |
| adc_corner_inl, two sets of 5 inputs, every corner and mode | <= 6 LSB | 0.67 to 2.2 LSB, no reversal | met |
| copy_settle, fast | <= 0.5 LSB | 0.124 / 2.26 / 0.352 LSB (tt / ss_cold / ff_hot) | missed at ss_cold |
| buf_gain (C_az floating) / buf_pm | >= 75 dB / >= 55 deg | 78.5 dB worst / 49.8 deg at ff_hot LP | met / missed |
| cmp_offset, 30 samples | <= 0.6 mV | 0.15 to 0.47 mV, 2 samples without a trip point | open |
| idd_fast / idd_lp, tt | <= 600 / 70 uA | 426.9 / 55.7 uA | met |
| model_dnl, ss_cold | +-0.9 LSB | +3.13 / -0.87 LSB fast, +2.32 / -0.94 LSB LP, no missing code | missed |
| dac_core DRC / LVS / area | 0 / match | 0 / match / 103,872 um2 | met |

The CI run ends in SIGNOFF OPEN for the whole ADC and for the drawn core: every failing item is in
`signoff/pending` with its reason, and only a last line of SIGNOFF PASS is signed off. The drawn
read bus (k_read 3.3e-3 to 4.5e-3 against 0.75e-3 to 1.8e-3 on the schematic) and the copy's settling at
ss_cold are the next work.

## Use

Two commands, from the repository's root:

    make adc_tt     # builds the sequencer model, then runs one set of conversions at tt, fast mode
    make test       # the project's tests: measurement code and the sequencer's logic benches

`make bench BENCH=copy CORNER=ss_cold` runs any one bench at one corner; `make signoff` runs the
whole sign-off.

The project needs `signoff`, its sign-off tool (`signoff help`), with ngspice (d_cosim and Icarus's
libvvp), Icarus Verilog, Yosys, Magic, Netgen, KLayout and the ihp-sg13g2 kit under `$PDK_ROOT`.
`make layout` draws the DAC core from its Magic script into build/gds/dac_core.gds. `signoff run
signoff/aalmic.toml` ends in one verdict line; only **SIGNOFF PASS** is signed off. Rows, cells
and faults not met or not built yet are listed, each with its reason, in `signoff/pending`.

## Layout of the tree

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: bias, bsw, buffer, comparator, dac_core, swdrv, and aalmic (the top netlist) |
| rtl/ | the sequencer in SystemVerilog, its d_cosim wrapper, synthesis to sg13g2_stdcell |
| benches/ | plain ngspice decks, one a bench; seq_charge.py runs the synthesised sequencer on transistors |
| aalmic_py/ | measurement code the benches use (least-squares INL, reversals, code read-out, settling), the behavioural model and its parameter extraction |
| signoff/ | the sign-off configurations (the whole ADC, the drawn DAC core), the locked limits (an unchanged copy) and the pending list |
| tests/ | tests of the measurement code and the model (pytest), the sequencer's Icarus benches, planted faults |
| layout/ | the DAC core with its buffer as one Magic Tcl script, its build script and the layout plot's script |
| doc/ | block interfaces, the review table, the datasheet and its plots (drawn by doc/plots.py) |
| flow/ | the sequencer through the kit's stock OpenROAD flow |
| notes/ | one note a design failure met, with its cause and fix |
