# Buffer: OUT kicks the NMOS reference NB in every copy

**What failed.** `copy` at ff_hot, fast mode, with the 3 uA boosters: 0.45 LSB, the down copy
0.13 mV from its settled value after one clock (scratch copy deck, schematic).

**Cause.** OUT swings 0.3 V across the output sink's gate-drain capacitance (180 um wide), which
kicks NB by about 4 mV. NB carries about 3 pF of sink gates and recovered through a 5 uA diode in
about 40 ns, inside the loop's band, so the loop removed little of it.

**Tried.** A reference of its own for the output sink: 2.3 LSB at ss_cold and 2.6 LSB at ff_hot,
because the kick on the smaller node was larger.

**Fix.** The NB reference at four units (XPN 30 um, XNR 24 um, 20 uA): 0.25 LSB at ff_hot.
