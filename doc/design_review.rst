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
     - second buffer (cascoded input pair): 1.2 to 1.6 fF at the buffer's input (AC run), k_read about 1.5e-3 in all (3 fF with the read switches and wiring) from inject; model DNL still over its limit: signoff/pending
   * - R2 (high)
     - share skew from a floating share bus
     - dac_core has six pairwise share switches, no bus; `inject` (share_uv)
     - built; share_uv still carries the read disturb of W
   * - R3 (high)
     - constant injection is not an offset in this DAC
     - `inject` over a whole bit (copy, share, read, each alone); the model carries q_read, q_share, q_copy from it (`model_dnl`, `model_agree` in `adc_corner`); a dummy on every DAC switch, trimmed on inject's figures
     - built; the model's DNL rows are in signoff/pending with their figures
   * - R4 (high)
     - switches stop conducting near VREFP at ss_cold
     - bootstrapped switch cell `bsw` for every switch passing > 0.3 V; `copy` at both ends of the range; `adc_corner` at 0.97 FS, ss_cold
     - held: adc_corner at ss_cold converts 0.97 FS within 2 LSB of ideal in both modes (notes/tg-no-conduction-ss-cold.md)
   * - R5 (high)
     - hold leakage at ff_hot in low-power mode
     - `inject` prints droop_uv over 30 clocks at every corner and mode; `adc_corner` ff_hot fast=0
     - open: 1.17 mV droop at ff_hot LP (CI run) and adc_corner_inl 12.4 LSB there; the 3 pA line is not met by short-channel switches with VGS = -0.15 V (notes/bootstrap-leak-vgs0.md)
   * - R6 (high)
     - comparator top plate below ground on the first copy
     - Cs bottom plate open during copy (SEL and SMP both open; doc/interface.md); `cmp_offset` runs the real phase order; `adc_*` decks
     - held: cmp_offset met at every corner and mode (0.17 to 0.55 mV, CI run)
   * - R7 (high)
     - buffer input pair out of headroom at 0.45 V, ss_cold
     - `buf_ac` and `copy` at 0.15 and 0.45 V at ss_cold
     - buf_pm and buf_gain met at ss_cold; copy_settle missed there (1.11 LSB): signoff/pending
   * - R8 (high)
     - buffer sized by bandwidth, not settling
     - `copy` (copy_settle row), `buf_ac` (buf_pm, buf_bw)
     - open: crossover about 17 MHz at ss_cold against 27, copy_settle 1.11 LSB there (CI run)
   * - R9 (medium)
     - noise misses the 56 dB stretch
     - not yet: `model_sndr` (the model has the noise terms; the buffer's and the comparator's .noise benches are not robust at every corner yet)
     - comparator .noise estimate 84 to 130 uV against its 50 uV line: signoff/pending
   * - R10 (high)
     - invalid code after a mode change or reset
     - `logic` bench (rows logic_failures, logic_reset_unknown): the sequencer's Icarus benches on the RTL and the synthesised netlist, mode change and reset mid-conversion, FAST loaded in reset, no x/z after reset; planted fault seq_frees_kept_bound; `startup`
     - built
   * - R11 (low)
     - CI run time
     - `.ci/run` prints its wall time
     - over the 200 CPU-minute line: the whole-ADC benches at T/300 dominate (notes/adc-tt-run-time.md); signoff/pending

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
     - rows copy_offset_max / copy_offset_min (copies at 0.15, 0.25, 0.35, 0.45 V after auto-zero; |mean| + 3 sigma of 30 mismatch samples at ss_cold within +-0.3 LSB); `model_dnl` runs the model with the copy error at that bound, with either sign, and keeps the worse
     - held for the design: the first buffer gave +0.16 / -0.28 LSB, the cascoded one +1.09 / -0.51 LSB (CI run), over the rows' 0.3 LSB: signoff/pending, notes/copy-offset-cascoded-pair.md
   * - S2 (medium)
     - `buf_ac` can miss the pole of the read switch's resistance with the BO-driven shield's and input pair's capacitance
     - `buf_ac` (row buf_pm) feeds RB from a 2 pF capacitor through the real bootstrapped read switch, with the shield, and breaks the loop at the buffer's output, ahead of the FB and shield paths (Tian's injection); the bench builds its own copy of dac_core's read path and loads, which does not follow later edits of dac_core by itself
     - fixed in the bench: buf_pm 56.6 to 75.6 deg with it (CI run)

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
