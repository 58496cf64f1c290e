# Copy settling on the extracted core misses at ss_cold

**What failed.** `signoff sim signoff/dac_core.toml copy --corner ss_cold --samples 0`
(extracted layout view, benches/copy.sp as it stands): core_copy_settle 29.1 LSB against 0.5.
The down-going copy (0.45 to 0.15 V) is 8.5 mV low one clock after its edge and then recovers;
tt and ff_hot gave 0.52 and 0.48 LSB in the whole run before the buffer's rows were reordered
(`signoff run signoff/dac_core.toml`), against 0.10 to 1.11 LSB on the schematic.

**Cause.** The buffer's wiring on its slow internal nodes, found by deleting the extracted
capacitors of some nets from the same run's netlist (ngspice, ss_cold, one run each):

| wiring removed | settle error (LSB) |
|---|---|
| none | 29.1 (33.6 before the rows were reordered) |
| folding nodes and input drains (FX, FD, DX1, DX2) | 15.2 |
| GX and GD (booster outputs, about 7 fF each) | 14.1 (on the earlier layout) |
| X, DL, DH, BOUT, CZ | 25.8 |
| NB (sinks' bias) | 43.7 (worse: NB's capacitance to VSS holds it against the output's kick) |
| all wiring | 2.9 |

FX and FD carry 130 to 150 fF, half of it the 16-finger input cascode's own drain and source
strips; GX and GD, driven by 1 uA, recover slowly from the kick of a full-scale copy.

**Second round.** A revised buffer, not yet in cells/buffer.spice (boosters at 3 uA, NB
reference at four units, mirror cascodes 32 um, bias flattened over the corners), drawn by
changing eight lines of the layout's size table (DRC and LVS clean), with a copy deck that drives
the switches through swdrv lines: tt 0.06, ss_cold 2.21, ff_hot 0.82 LSB on the extracted core;
ss_cold 0.14 LSB on the schematic. That deck first closed the sample switches at t = 0, and on
the extracted core the bootstraps then never charged (C0 stayed at 0.10 V); closing them at 2 ns
fixed it. Deleting wiring from the ss_cold netlist:

| wiring removed | settle error (LSB) |
|---|---|
| none | 2.21 |
| all wiring | 0.06 |
| the DAC nodes C0 to C3 | 1.02 |
| the DAC nodes, BO, RB, FB and the references | 1.22 |
| VREFN, VREFP | 1.96 |
| GX, GD | 2.20 |
| FX, FD, DX1, DX2 | 2.26 |
| BO, FB, RB | 2.31 |
| X, DL, DH, CZ, BOUT, A3, A4 | 2.95 |
| every buffer-internal net | 3.13 |

The buffer's own wiring no longer limits; the DAC nodes' wiring (174 to 181 fF each in that run,
with 2 to 2.7 fF between nodes) costs about 1.2 LSB. Starting each node line under the array at
its own unit brought the nodes to 159 to 167 fF and ss_cold to 2.12 LSB.

**Fix.** Open. The layout keeps GX and GD in one channel (6.3 and 6.6 fF) and puts the NMOS and
input rows' drains and sources in one channel (FX from 170 to 130 fF). The rest needs the
buffer to tolerate its wiring: more booster current or a clamp on GX and GD, and a cascode with
fewer, shorter fingers; the figures above give the loads to design for.
