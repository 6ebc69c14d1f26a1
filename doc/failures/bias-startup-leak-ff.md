# Bias start-up device stays partly on at the fast corner

Symptom: at ff the start-up sense node settled at 0.39 V instead of near ground, above nbias (0.26 V), so the start-up device kept injecting current into the core after start.

Cause: the pull-up of the sense node (200 nm, one fin) was too strong against a two-fin pull-down at -40 C.

Fix: the pull-up was lengthened to 400 nm and the pull-down doubled to four fins. The sense node now settles at 7 to 20 mV at every corner. Start-up at ss slowed from 3.4 ns to 7.3 ns after the ramp starts, which is still far inside the sequencer's settling time.

Run: supply-ramp start-ups of the bias cell at tt, ss and ff, in decks that were not committed. No committed bench reproduces the failing sizing or reads the sense node. The ring bench's supply-ramp start cases (`make ring CORNER=ff`, and at tt and ss) start the built bias cell from 0 V with the ring, and ring_start counts a ring that does not start.
