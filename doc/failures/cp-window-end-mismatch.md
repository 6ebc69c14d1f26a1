# Pump UP and DN drift apart at the window ends

Symptom: with plain mirrored sources the static sweep at tt gave UP 64.0 uA against DN 76.2 uA at vdd - 0.15 V on code 0 (17% apart), and 297 uA against 355 uA on code 15. Longer sources (120 nm and 200 nm) changed nothing.

Cause: the ASAP7 devices saturate softly even in weak inversion and at long channel. Current rises by about 9% from 0.12 V to 0.3 V of drain voltage and another 6% up to 0.55 V, so the UP source loses current near the top of the window while DN gains it, and the other way round near the bottom.

Fix: a replica branch (one UP unit and one DN unit with their switches) is held at the output voltage by an amplifier that sets the UP gate. UP then follows DN at every output voltage. The same sweep now matches within 1% at tt and ff.

Run: static current sweeps of the pump at tt and ss, in decks that were not committed, on six versions of the sources before the replica and on the pump with it. No committed bench reproduces the plain mirrored sources. The model bench's pump sweep (`signoff sim signoff/bobriq.toml model --corner C`, the pump lines of its model.char) gives UP and DN of the built pump on every trim code over the window.
