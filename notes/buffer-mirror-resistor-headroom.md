# Buffer: a larger mirror resistor starved the NMOS cascode at ss_cold

**What failed.** With the mirror's self-bias resistor R3 raised from 10 to 15 kOhm (for loop gain
at ff_hot, which rose from 71.8 to 77.0 dB), `copy` at ss_cold settled 4 mV high at 0.45 V
(3.1 LSB) and `buf_ac` at ss_cold lost 5 MHz of crossover (scratch decks, schematic).

**Cause.** DL = DH - I R3 fell to within 11 mV of the folding node, so the D-side NMOS cascode left
saturation and its booster railed. The current a branch carries at ss_cold rose with the flat bias.

**Fix.** R3 back at 10 kOhm; the gain comes instead from wider PMOS cascodes (32 um), whose lower
VSG gives the top devices more drain voltage: 78.5 dB at ff_hot.
