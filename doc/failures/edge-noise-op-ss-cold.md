# Edge noise deck operating point failed at ss and -40 C

Symptom: the model bench at the slow-cold crossing (`--corner ss --at temp=-40`) stopped in its jitter estimate with "Transient op failed, timestep too small" on the divider's edge noise deck, so it printed no loop model or jitter figure. The operating point of the fifth held stage (the .noise run) failed source stepping, and the transient operating point that ngspice then tried failed as well. Every earlier operating point of the deck converged through source stepping.

Cause: the edge decks skip the direct iteration and gmin stepping (`noopiter gminsteps=0`) at every process but ff, because at tt and ss (125 C) gmin stepping always failed and source stepping converged. At ss and -40 C source stepping failed on this deck, as it did at ff, whose corner is also at -40 C (failure note "Edge noise deck operating point failed at ff").

Fix: the edge decks keep gmin stepping at ff and at any temperature below 0 C. The same divider deck, rerun by hand at the slow-cold crossing with only `rshunt=1e10`, converged through dynamic gmin stepping at every held stage and took 17.4 CPU-s. The locked corners take the same options as before, so their runs do not change.

Run: the model bench at the slow-cold crossing in build/crossings/ss_cold (make crossings), and the hand rerun of its divider deck in build/diag/edge_gmin.
