# Layout: the drawn poly resistors are no devices without EXTBlock

**What failed.** LVS of the first whole dac_core: "the resistor at (470, 98.2) has no EXTBlock
(111/0), so it is no device", and the resistor's body shorted its two nets.

**Cause.** Magic writes the rppd body (PolyRes) but not the EXTBlock layer that the PDK's
extraction needs, although its output style has a rule for it.

**Fix.** `make layout` runs layout/extblock.py after Magic: EXTBlock is drawn over each
resistor's body and heads, grown by 0.18 um. A first version covered the heads only and left
the 2 um resistor unrecognised; covering the body as well fixed it.
