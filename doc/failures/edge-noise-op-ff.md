# Edge noise deck operating point failed at ff

The model bench's edge noise decks hold each stage of the refbuf, PFD and divider paths at mid-rail in turn and solve a fresh operating point for every drive, capacitance and noise run. At tt and ss every one of these operating points failed dynamic and true gmin stepping and then converged through source stepping, which made the divider deck cost 37 CPU-s at tt and 87 CPU-s at ss.

Skipping the direct iteration and gmin stepping (`noopiter gminsteps=0`) cut the divider deck to 4 CPU-s at tt and ss with the same currents and capacitances to six digits. At ff the same options stopped the divider deck with "Transient op failed, timestep too small" after 285 CPU-s: source stepping failed on three operating points, with a singular matrix at an internal node of the idle keeper of the loading PFD, whose flop node is held at vdd. Holding the keeper's gate instead of its drain did not help.

The decks keep gmin stepping at ff, where it converges (23 CPU-s for all three edge decks), and skip it at tt and ss.

The model bench's jitter estimate (`signoff sim signoff/bobriq.toml model --corner C`) runs the edge decks with these options. No committed bench runs them at ff with `noopiter gminsteps=0`, the failing case, so none reproduces it.
