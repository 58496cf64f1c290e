# Layout: the generator's gate vias fail the PDK's DRC deck on narrow devices

**What failed.** `signoff run` with `--only drc` on a test GDS of single devices from Magic's
`sg13g2::sg13_lv_nmos` generator: w = 0.15 and 0.3 um with the default gate vias gave M1.b,
M2.b and V1.b (Metal1, Metal2 and Via1 spacing) at the gate contact; `conn_gates 1` with gate
vias gave M2.b on multi-finger PMOS. w = 0.5 um and wider were clean.

**Cause.** On a narrow device the via on the gate contact lands within a spacing of the drain and
source vias. Magic's own DRC does not flag it, KLayout's deck does.

**Fix.** Every device is generated with `viagate 0`; the script puts the gate via 0.35 um above
the top gate contact on a Metal1 strip, widens the bottom gate contact and the outer drain and
source Metal1 for their minimum area, and draws taps as strips instead of guard rings (abutted
rings of two cells are refused by Magic). The bootstrapped switch cell then passed DRC and LVS.
