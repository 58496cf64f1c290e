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

**Fix.** Open. The layout keeps GX and GD in one channel (6.3 and 6.6 fF) and puts the NMOS and
input rows' drains and sources in one channel (FX from 170 to 130 fF). The rest needs the
buffer to tolerate its wiring: more booster current or a clamp on GX and GD, and a cascode with
fewer, shorter fingers; the figures above give the loads to design for.
