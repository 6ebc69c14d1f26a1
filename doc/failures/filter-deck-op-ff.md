# Filter value deck failed its operating point at ff

The model bench reads C1, R2, C2, R3 and C3 from the netlist through a small deck that instantiates lf and prints the device values after an operating point. At ff (0.735 V, -40 C) the operating point stopped after about three minutes with "Transient op failed, timestep too small", while tt and ss passed. The idle preset switches and the idle ladder carry almost no current at -40 C and leave near-singular nodes, as in the preset runs (preset run stalls at ff). The deck now uses `rshunt=1e10` and `gmin=1e-11`, and the operating point converges in 0.16 CPU-s. The values read are parameters of the netlist and do not depend on the operating point.

The model bench at ff (`signoff sim signoff/bobriq.toml model --corner ff`) runs the deck with these options. No committed bench runs it without them, so none reproduces the failure.
