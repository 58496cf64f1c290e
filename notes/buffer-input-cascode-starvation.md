# Buffer: copy slow at ss_cold with the input cascodes (open)

**What failed.** `copy` at ss_cold, fast mode, cascode gates on OUT: 2.50 LSB, the down copy (0.45 -> 0.15 V) 0.15116 V
after one clock against 0.15043 V settled; the up copy is within 0.1 LSB. tt and ff_hot: 0.11 LSB.

**Cause.** In a down step RB falls while OUT (= FB), and so the cascode gates, are still high. The input
device on RB can only conduct through its cascode once its drain is a cascode VSG above OUT, which
holds the tail near 0.86 V; the other device (gate on FB, at OUT) then still conducts, and the pair
splits the tail current instead of steering it: VSD of the RB device fell to 0.02 V, the output
slewed at about 7 V/us instead of 16, took 45 ns, and rang once after (booster output on its rail).

**Tried.** The cascode gate through 40 kOhm of P+ poly from OUT, with 0.5 pF to the tail (so the
gate follows the tail in a fast step): no better at tt (1.39 LSB before the bias fix). A small PMOS
bypass (2 um / 0.13 um, gate on RB) beside the RB side's cascode: ss_cold 1.02 LSB, but RB's
capacitance rose to 2.2 to 4.1 fF: not kept.

**Next.** A gate drive that follows OUT at rest and the tail in a step (for example the cascode
gate pulled toward TAIL minus a diode only while RB is below OUT), or the tail current raised only
for the first part of each copy; then re-check `copy` at every corner and RB's capacitance.

**With the gates on FB** (the kept version): `copy` at ss_cold 1.11 LSB, now the up copy (0.44918 V
after one clock, 0.44951 V settled); the down copy is within 0.1 LSB. `buf_ac` at ss_cold, fast,
copy load: crossover 16.8 to 17.6 MHz, 75.6 deg: the up copy's linear tail is what is left, against
the 27 MHz of the plan. The input pair at 36 um instead of 24 um: up copy 0.23 LSB but down copy
3.0 LSB (less VSD on the input device while slewing) and RB's capacitance 1.7 to 2.0 fF at ss_cold:
not kept.

**Closed.** The flat bias (5.0 uA at ss_cold instead of 2.7 uA) and the boosters at 3 uA: `copy` at
ss_cold 0.13 LSB (schematic).
