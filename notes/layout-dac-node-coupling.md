# Layout: DAC capacitor nodes coupled to each other through the wiring

**What failed.** Extraction of the first LVS-clean dac_core (signoff pex, layout view): 24 fF
from C0 to C1 and 26 fF from C1 to C2, 10 fF to the other two, 6.3 fF from RB to each
capacitor node, 131 fF from BO to VREFN. With 2 pF capacitors, 24 fF moves a held capacitor by
1.2% of the step on its neighbour, about 12 LSB for a 0.3 V copy.

**Cause.** The switch cell's port lines ran side by side for 31 um (A next to B: two capacitor
nodes on a share switch, a node next to RB on a read switch), and the channel's tracks for the
four nodes lay next to each other over 200 um.

**Fix.** Ports moved to the channel side of the switch cell (lines of 1 to 4 um), VSS tracks
between every pair of node tracks in the channel and between the node trunks at the array,
TopMetal1 VSS shields in the gaps between the capacitor units, a BO track under RB. Node to
node is now 2.0 to 2.8 fF, RB to each node 0.94 fF. Still above what the share ratio allows
(the nodes' totals also differ by up to 7 fF, about 0.35%); the remaining coupling is mostly
at the top-plate tabs and the port-line crossings.
