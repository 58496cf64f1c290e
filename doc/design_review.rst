Design review
=============

Each finding of the reviews of the plan and of the landed circuit, with its severity, its fix
(or the reason for none) and the bench, row or test that guards it in this tree. Figures name the
run that made them and their view: schematic (hand-written SPICE) or extracted (the drawn DAC
core). Severity: high, a row of the specification fails without the fix; medium, margin or a
figure's honesty; low, documents and run time.

1. First review of the plan
---------------------------

The first review found the following faults in the plan; each fix was written into the plan
before any circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - finding
     - guarded by
     - state
   * - R1 (high)
     - read disturb: K moves by (Cp/C)(X - K) when read onto a read bus left at X
     - `inject` (read_uv: C0 read across a 0.15 V step on RB); `model_dnl` extracts k_read = Cp/C from it and carries it (model_dnl_max/min, model_missing_codes); `adc_tt`, `adc_corner` (the codes carry it)
     - open: k_read 0.75e-3 to 1.79e-3 on the schematic and 3.3e-3 to 4.5e-3 on the extracted core (about 9 fF on RB), against 0.5e-3 (L2, signoff/pending)
   * - R2 (high)
     - share skew from a floating share bus
     - dac_core has six pairwise share switches, no bus; `inject` (share_uv)
     - built; inject's share figure is taken with RB already at W's level
   * - R3 (high)
     - constant injection is not an offset in this DAC
     - `inject` prints each event's residue at both ends of the range; the model carries them as tables against level (`model_dnl`, `model_agree` in `adc_corner`); every switch's charge cancelled by a coupling from its ENB line, trimmed on inject at tt
     - built; the model's DNL rows are in signoff/pending with their figures
   * - R4 (high)
     - switches stop conducting near VREFP at ss_cold
     - bootstrapped switch cell `bsw` for every switch passing > 0.3 V; `copy` at both ends of the range; `adc_corner` at 0.97 FS, ss_cold
     - held: adc_corner at ss_cold converts 0.97 FS within 2 LSB of ideal in both modes (notes/tg-no-conduction-ss-cold.md)
   * - R5 (high)
     - hold leakage at ff_hot in low-power mode
     - `inject` prints droop_uv over 30 clocks at every corner and mode; `adc_corner` ff_hot fast=0
     - DAC nodes 270 uV a low-power conversion at ff_hot on the schematic, 261 uV extracted (L3's 0.3 mV line met); C_az 1.09 mV extracted, open (datasheet, known weaknesses)
   * - R6 (high)
     - comparator top plate below ground on the first copy
     - Cs bottom plate open during copy (SEL and SMP both open; doc/interface.md); `cmp_offset` runs the real phase order; `adc_*` decks
     - held for the copy; on the code path the top plate still drifts at ff_hot low-power (L4, cmp_path_offset 1.19 mV, signoff/pending)
   * - R7 (high)
     - buffer input pair out of headroom at 0.45 V, ss_cold
     - `buf_ac` and `copy` at 0.15 and 0.45 V at ss_cold
     - schematic: copy_settle 0.125 LSB at ss_cold; the copy error over mismatch rises at 0.45 V (copy_offset rows, signoff/pending)
   * - R8 (high)
     - buffer sized by bandwidth, not settling
     - `copy` (copy_settle row), `buf_ac` (buf_pm, buf_bw)
     - schematic: crossover 23.6 MHz on the copy load at ss_cold, copy_settle met at the three corners; extracted: 2.26 LSB at ss_cold (signoff/pending)
   * - R9 (medium)
     - noise misses the 56 dB stretch
     - not yet: `model_sndr` (the model has the noise terms; the buffer's and the comparator's .noise benches are not robust at every corner yet)
     - not built: signoff/pending (model_sndr)
   * - R10 (high)
     - invalid code after a mode change or reset
     - `logic` bench (rows logic_failures, logic_reset_unknown): the sequencer's Icarus benches on the RTL and the synthesised netlist, mode change and reset mid-conversion, FAST loaded in reset, no x/z after reset; planted fault seq_frees_kept_bound; `startup`
     - built
   * - R11 (low)
     - CI run time
     - `.ci/run` prints its wall time, CPU time and each bench's run time
     - see L8

2. Second review of the plan
----------------------------

The second review read the plan against the model's rows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - case
     - guarded by
     - state
   * - S1 (high)
     - the model's DNL rows use a mismatch-free buffer: a copy error that changes with level (the buffer is nulled at 0.15 V only) gives zero-width codes
     - rows copy_offset_max / copy_offset_min (copies at 0.15, 0.25, 0.35, 0.45 V after auto-zero; |mean| + 3 sigma of 30 mismatch samples at ss_cold within +-0.3 LSB); `model_dnl` runs the model with the copy error against level from copy_offset (nominal devices) moved by that bound, with either sign, and keeps the worse
     - open: with the flat bias current, 3.25 / 0.67 LSB on 22 of 30 samples at ss_cold, 8 samples failing their operating point at 0.45 V (schematic, notes/copy-offset-mismatch-flat-bias.md); signoff/pending
   * - S2 (medium)
     - `buf_ac` can miss the pole of the read switch's resistance with the BO-driven shield's and input pair's capacitance
     - `buf_ac` (row buf_pm) feeds RB from a 2 pF capacitor through the real bootstrapped read switch, with the shield, and breaks the loop at the buffer's output, ahead of the FB and shield paths (Tian's injection); the bench now instantiates dac_core itself and opens the loop at its BOUT port (L9)
     - fixed in the bench: buf_pm 55.8 deg worst (ff_hot low-power, schematic)

3. Review of the first landed circuit
-------------------------------------

The landed schematic was reviewed and run (findings L1 to L11). Each row gives the fix made, or
the reason for none, and what guards it now.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - #
     - finding
     - fix
     - guarded by, and state
   * - L1 (high)
     - The write switch's residue changes with level (-40 / -352 uV at 0.15 / 0.45 V, tt).
     - The MOS dummies are gone: each switch's opening charge, nearly constant since its
       bootstrapped gate-source voltage is, is cancelled by a coupling capacitor from its ENB line
       to its capacitor node (0.816 fF on a 1 um write switch), drawn as metal overlap. The
       residue still moves by 90 to 125 uV across the range (notes/write-residue-level.md).
     - `inject` prints the read, write and share residues at 0.15 and 0.45 V at every corner and
       mode; the model takes them as tables against level (`model_dnl`, `model_agree`). Partly
       fixed: write +45.7 / -43.9 uV at tt fast (schematic).
   * - L2 (high)
     - Read disturb and read charge use the whole static budget (k_read 1.6e-3, q_read 18 to
       95 uV at ss_cold).
     - Read switches 0.3 um (0.15 um did not settle at ss_cold), RB-side diffusion shared in the
       layout; read charge cancelled by the read coupling: q_read within 8.2 uV at ss_cold. k_read
       stays 0.75e-3 to 1.79e-3 (notes/read-disturb-terms.md): the buffer's input and RB's level
       after a read are the rest.
     - `inject` (k_read up and down, q_read at both ends, both modes); `model_dnl`. Open:
       signoff/pending (model_dnl).
   * - L3 (high)
     - Hold droop at ff_hot in low-power mode (1.17 mV on a held capacitor; C_az unmeasured).
     - Narrower switches on every DAC node (read and share 0.3 um, write 1 um, INIT 0.8 um): 270 uV
       worst DAC node over 30 clocks at ff_hot low-power (schematic). C_az: see the buffer's row
       in signoff/pending.
     - `inject` prints the droop of C0..C3 and C_az at every corner and mode; `adc_corner`
       ff_hot fast=0.
   * - L4 (high)
     - SEL closes with the share while BO still holds the copied level; the top plate goes below
       ground.
     - SEL closes at the falling edge of the share clock (the sequencer's SEL = its share-compare
       flip-flop AND a falling-edge copy of it). The code path still leaves 1.19 mV of offset at
       ff_hot low-power from the top plate's drift (notes/cmp-offset-on-the-code-path.md, three
       attempts).
     - `logic` (SEL low in the first half of a share, high in its second half), `seq_charge`;
       row cmp_path_offset (`cmp_path`: nine compares on the code path of 0.441 V, ff_hot
       low-power): missed, signoff/pending.
   * - L5 (high)
     - The bias current's spread works against the buffer at both ends.
     - The buffer's bias is a threshold reference summed with the core's PTAT current, flat within
       3% over the corners (IBUF 5.00 / 5.16 / 4.99 uA at ss_cold / tt / ff_hot, fast, against
       2.74 / 4.81 / 7.39); boosters at 3 uA, the NB reference at four units and wider mirror
       cascodes for the loop gain at ff_hot.
     - `copy` (copy_settle), `buf_ac` (buf_gain, buf_pm), `supply`. Schematic: copy_settle 0.125 / 0.115 / 0.304 LSB (ss_cold / tt / ff_hot),
       buf_gain 78.5 dB worst (ff_hot fast), buf_pm 55.8 deg worst (ff_hot low-power). Extracted
       (CI run): buf_gain with C_az floating 78.5 dB worst, copy_settle 2.26 LSB at ss_cold and
       buf_pm 49.8 deg at ff_hot low-power (signoff/pending). The flat current made the copy error
       over mismatch worse at 0.45 V (copy_offset rows, signoff/pending).
   * - L6 (high)
     - inject starts with its INIT switches closed at t = 0.
     - inject starts from a previous conversion's state, switches open, then a real sample phase
       (notes/inject-slow-corner-start.md).
     - Row inject_init (every INIT level within 1 LSB, every corner and mode): met, 0.06 to 0.31
       LSB (schematic).
   * - L7 (high)
     - The model is not all from this corner.
     - The model reads from this corner's runs: the charges as tables against level and k_read
       from `inject`, the leakage from inject's hold, the copy error against level from
       `copy_offset` (nominal devices, plus the copy_offset rows' bound of 0.3 LSB for mismatch,
       both signs, in `model_dnl`); the compare sees BO (the trial plus the copy error). Not yet
       read: the buffer's gain (its effect is inside the copy error), the comparator's offset on
       the code path, noise (issue of the model's SNDR).
     - `model_dnl`, `model_agree`; tests/test_model.py, tests/test_blockparams.py.
   * - L8 (low)
     - CI time.
     - Whole-ADC benches at T/50 and reltol 1e-3 in fast mode, T/100 and 3e-4 in low-power mode
       (notes/whole-adc-step.md); cmp_offset at T/150 with a 6-step bisection; CI prints each
       bench's run time (one thread a run, so CPU time) and its own wall and CPU time.
     - `.ci/run`. The CI run of commit 51cf023 took 4083 s wall on 8 cores and about 473
       CPU-minutes; adc_corner (39.6 min), adc_tt (27.0 min) and supply (24.2 min) are over
       the 15-minute line: open (signoff/pending, ci_time).
   * - L9 (medium)
     - Benches differ from the circuit they stand for.
     - inject instantiates dac_core, the real comparator on BO and swdrv lines;
       copy, copy_offset and buf_ac drive dac_core through swdrv lines, and buf_ac opens the loop
       at its BOUT port; startup loads the bias with the buffer's and the comparator's own IB
       pins; cmp_path steps BO along a real code path; every bench of the ADC runs on the
       extracted core.
     - The benches themselves.
   * - L10 (low)
     - Documents disagree with the runs.
     - Figures in the README and the datasheet are copied from the run's own table and name the
       run and the view; bsw's comment says what a device sees at a closing.
     - This table.
   * - L11 (high)
     - The first conversion after reset is wrong at ss_cold.
     - Eight clocks of reset release in the sample state; the datasheet's reset time (2 us fast,
       10 us low-power) is the benches' (notes/first-conversion-after-reset.md).
     - Row adc_first_conversion (adc_corner converts its first input again at the end): 0 LSB at
       ss_cold fast, 0 to 1 LSB at ff_hot low-power (schematic).

4. Review of the changed design
-------------------------------

The design section of the datasheet (switches without MOS dummies, SEL from the middle of the
share, eight clocks of reset release) was read by one reviewer who had only the specification and
that section, hunting faults with failing cases (hand arithmetic, nothing simulated). That review
was made after the circuit had been changed, not before as the review rules ask; its findings are
below with what guards each now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - #
     - finding
     - guarded by
     - state
   * - D1 (low)
     - The switches are bootstrapped NMOS without dummies, where the specification's block list
       names transmission gates with dummies.
     - The plan's fix for R4 (transmission gates do not conduct near VREFP at ss_cold); this
       table and the datasheet's section 4.2 record it.
     - Recorded: a deviation from the specification's block list, taken for the R4 fault.
   * - D2 (high)
     - Read errors add up on a bound that is read many times; the read coupling nets to zero over a
       read.
     - `inject` (q_read at both ends, k_read up and down); `model_dnl` carries both over every
       code path.
     - q_read within 8.2 uV at ss_cold; k_read 0.75e-3 to 1.79e-3 against 0.5e-3: open (L2).
   * - D3 (medium)
     - A FAST change without reset would leave the bias in the wrong mode.
     - Not a fault of the circuit: FAST is synchronised every clock and a change aborts the
       conversion and spends one slot (doc/interface.md); the `logic` bench's mode_change case.
       The datasheet's section 4 did not say so; it does now.
     - Held (logic bench).
   * - D4 (medium)
     - INIT settles to within 1 LSB only, with an error that follows the previous conversion.
     - Row inject_init (the sample phase starts a full scale away); adc_corner's inputs step by
       up to 0.28 V from one conversion to the next.
     - inject_init 0.06 to 0.31 LSB (schematic); model_agree carries what is left.
   * - D5 (medium)
     - The share switch has neither dummy nor coupling.
     - `inject` (q_share at both ends, every corner and mode); the read coupling of W trims the
       share.
     - q_share within 15 uV except ff_hot low-power (+44 uV at 0.15 V), schematic.
   * - D6 (medium)
     - Couplings trimmed at tt drift over the corners with opposite signs.
     - `inject` at every corner and mode; the crossings (notes/crossings.md).
     - Write residue +76.8 uV at ss_cold, -124 uV at ff_hot (schematic): open, L1.
   * - D7 (medium)
     - Hold droop in low-power mode has no budget in the design text.
     - Budget R5 and L3 (0.3 mV a conversion); `inject` droop of every held node.
     - DAC nodes 270 uV at ff_hot low-power (schematic); C_az: see L3.
   * - D8 (medium)
     - A read 0.3 V above the previous BO starts with its bootstrap referred to the old BO.
     - `inject` reads across a full 0.3 V step on RB both ways at every corner; `copy` from a
       full-scale step; the crossings at 1.08 V.
     - Reads settle at 0.3 um (notes/read-switch-width-settling.md).

5. Findings on the drawn core
-----------------------------

A fault found by a run on the extracted core, with its fix and guard.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - finding
     - fix
     - guarded by, and state
   * - E1 (high)
     - C_az floats through each copy; 13 fF of wiring to output-following nodes cost 4.5e-3 of
       each step (loop gain 47 dB), 8 LSB on 0.18 to 0.42 V at ss_cold.
     - C_az's node drawn alone between VSS lines; auto-zero switch split, its middle node held
       at VAZ (notes/buffer-caz-float-coupling.md).
     - `buf_ac` with C_az floating (buf_gain), adc_corner's second input set (adc_corner_inl):
       met, 78.5 dB worst and 0.67 to 2.2 LSB (CI run, extracted).
