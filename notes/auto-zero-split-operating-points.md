# First operating points after the auto-zero switch was split

**Failed:** after the buffer's auto-zero switch became two devices with a middle node (AZM),
three decks found no first operating point at ss_cold in low-power mode (`signoff sim`, extracted
core, 2026-12-24): `buf_ac` at 0.45 V with C_az's new 1 TH hold in place, `inject`, and
`copy_offset` at 0.45 V, in the model's run at nominal devices. Each stopped with "timestep too
small" after gmin and source stepping failed, so inject_init, the model's DNL in low-power mode
and model_agree there had no value.

**Cause:** the DC solution with the sample phase closed (or with every switch open) is hard for
Newton at the slow corner, and the new floating middle node and a 1 TH inductor in series with
1 POhm made it harder. The same decks had failed at other levels before (copy_offset at 0.45 V
in fast mode on the first drawn core).

**Fix:** in the benches only, nothing in the circuit. buf_ac holds C_az through 1 nH during the
transient and sets 1 TH after it. inject has 1 TOhm on every node, as copy and copy_offset
already had; its figures there moved by at most 0.1 uV against a run started from a nodeset.
copy_offset gives C_az and AZM a nodeset at the auto-zero level, which brought the nominal run
through at 0.45 V. Over mismatch at ss_cold 17 of 30 samples still fail at 0.45 V, several now by
ending with K more than 20 mV off its level (signoff/pending, copy_offset rows).
