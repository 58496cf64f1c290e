# The drawn core's buffer loses its gain through C_az

**Failed:** C_az holds the buffer's null through every copy and share, and floats while it does.
With C_az floating in buf_ac (DC level only), the drawn core as landed gave a loop gain of
46.96 dB at tt and 46.91 dB at ss_cold in fast mode (`signoff sim signoff/aalmic.toml buf_ac`,
extracted core, caz_err_ppm 4463 and 4492) against 75. The copy's trial levels carried that
gain error along every code path: adc_corner at ss_cold in fast mode on 0.18 to 0.42 V gave codes
100, 311, 511, 731, 942, 8.0 LSB from their line. buf_ac had read 78.6 dB with C_az tied to its
end value through 10 kOhm, an ideal hold.

**Cause:** the extracted capacitance from C_az's node to nodes that follow the output: BOUT
6.78 fF, the input pair's tail 3.38 fF, FB 0.96 fF, against 1 pF. C_az's riser ran between the
OUT and TAIL risers for 30 um, and its track ran the width of the buffer beside FB's. Splitting
the net in the extraction put 5.0 fF of BOUT and all of TAIL on the riser. Once C_az was routed
alone, 0.35 fF to BOUT was left, 0.30 fF of it the auto-zero switch's own drain and source
(Magic extracts 0.30 fF between them for a lone 1 um / 0.13 um device): 3.2e-4 of each output
step on C_az and 72 dB of loop gain at 0.15 V (tt, fast).

**Fix:** C_az's node has no riser. The nulling device's gate drops to a CAZ track of its own at
the top of the channel under the input row, between VSS lines, which runs to C_az and the
auto-zero switches only. The auto-zero switch is two 1 um devices in series, their middle node
AZM tied to VAZ by a 0.5 um device on AZB while they are open, so OUT's charge goes to VAZ. The
extracted capacitance from C_az to BOUT is now 0.005 fF; the rest is to VSS, AZM (2.95 fF,
held), the nulling device's own well TAILA (2.24 fF, which follows C_az) and drain FD (0.70 fF).

**After (extracted core, `signoff sim`, 2026-12-24):** buf_ac gain_db 78.5 to 88.2 dB over the
three corners and both modes (the held loop's own DC gain sets the worst, 78.7 dB at ff_hot
fast), 78.1 to 90.5 dB at the crossings; C_az's float costs 2.8 to 23.5 ppm. adc_corner at
ss_cold fast gives 105, 305, 511, 715, 920 on 0.18 to 0.42 V (2.2 LSB) and 1.57 LSB on the corner
inputs. The copy error at ss_cold fast is -0.21 mV from 0.15 to 0.35 V and -0.13 mV at 0.45 V
(the model's copy_offset run at nominal devices), where the landed core's was a gain error of
about -0.7%.
