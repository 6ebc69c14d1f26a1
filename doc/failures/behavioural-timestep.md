# Behavioural loop time step collapse

The behavioural loop around the transistor filter stopped with "Timestep too small" at a reference edge (9.8 ns with a PULSE reference, 240 ns with a smooth one). The same loop with an ideal RC filter ran through. Removing parts of lf.sp showed that the off transmission gates on the filter nodes cause it, because their drain-source voltage sits near zero and changes sign with every pump pulse while XSPICE edges cut the step. The behavioural deck now uses a tanh-of-sine reference without breakpoints, abstol=1e-10 and rshunt=1e12, and runs the full 500 ns at tt. The transistor loop, which has no XSPICE parts, runs with the default tolerances.

Run: the behavioural loop, benches/behavioural/loop.sh, at tt. No make target or sign-off bench runs it now, and the deck with the PULSE reference was not committed, so no committed target reproduces the stop.
