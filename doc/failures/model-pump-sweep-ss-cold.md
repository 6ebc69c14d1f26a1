# Pump sweep without an operating point at ss and -40 C

Symptom: the model bench at the slow-cold crossing (`signoff sim signoff/bobriq.toml model --corner ss --at temp=-40`, in `make crossings JOBS=4 N=20`) stopped in its pump characterisation with "Transient op failed, timestep too small". Of the 32 DC sweeps, only the UP sweep at trim 5 failed: its first point found no operating point by gmin stepping, source stepping or the transient start. The deck ran at tt, ss, ff and the other three crossings.

Cause: the deck ran without the 1e10 Ohm shunts that every other deck of the bench carries, and with the CTAT bias and the pump of base 13 the operating point of that one state had no path to convergence at -40 C. Each sweep starts its operating point afresh, so one failed state ends the run.

Fix: the pump deck became the committed deck benches/model/pump.sp, with `.options noopiter rshunt=1e10`. It then gave all 32 sweeps at ss and -40 C, with currents within 0.001 % of the failing deck's 31 others. The model bench at that crossing then met every row (bandwidth 6.34 to 8.32 MHz, phase margin 58.0 deg, cold start 2.916 us, jitter 1.24 ps, an estimate).

Run: no committed deck holds the pump sweep without the shunts, so no committed bench reproduces the failure. `signoff sim signoff/bobriq.toml model --corner ss --at temp=-40` runs the fixed deck.
