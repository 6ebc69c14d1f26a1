# Replica amplifier loses regulation near the low rail

Symptom: with a plain five-transistor p-input half in the replica amplifier, the replica mid node stayed at 0.26 V while the output was at 0.10 to 0.20 V (tt), so UP no longer tracked DN at the bottom of the window.

Cause: the up gate sits near vdd - 0.2 V. The p-input pair's tail is only about 0.36 V above its input, so with the input at 0.15 V its output transistor ran out of drain voltage and the half gave no gain.

Fix: the p-input half is folded through two mirrors so that its output is a mirror drain and can reach the up gate level. The replica node then follows the output within 2 mV from 0.10 V to vdd - 0.10 V.

Run: an operating-point sweep of the pump at tt, in decks that were not committed. No committed bench reproduces the plain five-transistor half. The model bench's pump sweep (`signoff sim signoff/bobriq.toml model --corner tt`, the pump lines of its model.char) gives UP and DN of the built pump on every trim code from 0.15 V to vdd - 0.15 V.
