# Write residue still changes with level

**Failed:** with the ENB coupling capacitors in place of dummies, the charge the write switch
leaves on its capacitor still depends on level: +45.7 / -43.9 uV at 0.15 / 0.45 V at tt, fast
mode; +76.8 / -8.1 uV at ss_cold, fast; -17.5 / -123.6 uV at ff_hot, low-power (`signoff sim
signoff/aalmic.toml inject`, schematic, figures q_write_lo_uv / q_write_hi_uv). The model's
code-density test with +45 / -45 uV as a copy error gives DNL of +-0.19 LSB, and with -18 / -121
uV +-0.44 LSB.

**Cause (estimate of the mechanism):** the coupling from ENB is a constant charge. After the main device cuts off, its gate
still falls from about V + Vth to VSS through the overlap capacitance onto the capacitor, a charge
that grows with the level V. The constant part moves with the corner because the channel charge
follows VDD - Vth while the coupling follows VDD.

**Fix:** none landed. The coupling is trimmed to centre the two ends at tt. A compensating element
needs a charge that falls as the level rises and tracks the main device over the corners; a
plain NMOS dummy on ENB has the wrong slope, and a bootstrapped dummy either draws its bootstrap
charge from the held capacitor or couples every later move of BO into it.
