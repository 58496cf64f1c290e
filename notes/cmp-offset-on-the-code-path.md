# Comparator offset on the code path at ff_hot, low-power mode

**Failed:** row cmp_path_offset (the offset at the last compare of the code path of VIN =
0.441 V, within +-0.15 mV). `signoff sim signoff/aalmic.toml cmp_path --corner ff_hot --at
fast=0`, schematic, nominal devices, each attempt one run of it.

**Cause:** the top plate XP drifts while it holds for a whole low-power conversion (20 us at
85 C). During the first compares XP sits VDAC - VIN below XM, up to 0.14 V, and reaches ground
at the first compare. Two leaks then differ between XP and XM (operating-point runs at ff_hot,
85 C): the top-plate reset NMOS, 0.28 nA with 0.15 V across it at VGS = 0, and the gate
tunnelling current of the preamplifier's PMOS input device, 0.14 nA at a gate of 0.15 V and
0.31 nA at 0 V for 20 um x 0.5 um. A probe of one conversion showed XP - XM = 1.01 mV at the last
compare, where it should be zero.

**Attempts:**

1. SEL closing at the falling edge of the share clock (the sequencer), a stage-1 output clamp,
   top-plate reset switches of 0.5 um at minimum length instead of 2 um at 0.3 um: 1.19 mV.
2. Each top-plate reset switch as two 0.5 um devices in series (stack): 1.04 mV, but
   the plain cmp_offset run at ss_cold, fast mode, nominal devices, moved from -0.07 mV (one
   device) to -0.82 mV, against the 0.6 mV of the cmp_offset row: rejected.
3. Input pair at half the width, 10 um x 0.5 um, with the stack (half the gate tunnelling, same
   current, so the same gm in weak inversion): 1.11 mV, worse than attempt 2; the pair
   went back to 20 um x 0.5 um and the reset switch to one device.

**State:** the row stays in signoff/pending with the figure of the circuit as built, 1.19 mV
(attempt 1). The two leaks named above, estimated from their currents and the time XP spends
away from XM, add to about 0.4 mV, less than the 1 mV seen, so a part of the drift is not yet
explained. The tunnelling current scales with the input devices' gate area and the leak time
with the low-power clock; with the thin-oxide devices that the specification asks for, a larger
Cs (the drift falls as 1/Cs) or a shorter hold are what is left.
