# Buffer: low-power phase margin at ff_hot below 55 degrees

**What failed.** `buf_ac` at ff_hot, low-power mode, after the tail went to L = 0.75 um: 50.5 deg on
the copy load at 0.15 V (`signoff sim ... buf_ac --corner ff_hot --at fast=0`, schematic); 55.8 deg
with the 0.5 um tail.

**Cause.** The nulling resistor (8 squares, about 2 kOhm) is a quarter of 1/gm2 in fast mode but
about half of it in low-power mode, where gm2 is ten times lower, so there the zero sits in the
right half-plane. The larger tail adds capacitance at the pair's common source.

**Tried.** 12 squares: 52.8 deg. 16 squares: 55.0 deg, but `copy` took 3.0 LSB at ss_cold,
1.2 LSB at tt and 0.42 LSB at ff_hot (a slow doublet from the zero near the crossover in fast
mode); 24 squares: 2.2 LSB at ff_hot.

**Fix.** The 0.75 um tail was taken back (55.8 deg with 8 squares), which leaves the copy error
of the tail-level note open. A nulling resistor that tracks 1/gm2 (a triode device biased from
the stage-2 current) would remove the trade.
