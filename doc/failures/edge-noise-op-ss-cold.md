# Edge noise deck operating point failed at ss and -40 C

Symptom: the model bench at the slow-cold crossing (`--corner ss --at temp=-40`) stopped in its jitter estimate with "Transient op failed, timestep too small" on the divider's edge noise deck, so it printed no loop model or jitter figure. The operating point of the fifth held stage (the .noise run) failed source stepping, and the transient operating point that ngspice then tried failed as well. Every earlier operating point of the deck converged through source stepping.

Cause: the edge decks skip the direct iteration and gmin stepping (`noopiter gminsteps=0`) at every process but ff, because at tt and ss (125 C) gmin stepping always failed and source stepping converged. At ss and -40 C source stepping failed on this deck, as it did at ff, whose corner is also at -40 C (failure note "Edge noise deck operating point failed at ff").

Fix: the edge decks keep gmin stepping at ff and at any temperature below 0 C. The same divider deck, rerun outside the bench at the slow-cold crossing with only `rshunt=1e10`, converged through dynamic gmin stepping at every held stage and took 17.4 CPU-s. The locked corners take the same options as before, so their runs do not change.

Run: `make crossings`, whose model bench at this crossing is `signoff sim signoff/bobriq.toml model --corner ss --at temp=-40`, and a rerun of its divider deck from a copy that was not committed. The bench now runs with the fix, so no committed target reproduces the stop.
