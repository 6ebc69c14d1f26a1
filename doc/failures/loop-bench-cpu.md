# Loop bench over its CPU budget

The transistor loop at tt costs about 12.5 s of CPU for each nanosecond of circuit time, five times the 2.5 s/ns of the budget. The deck holds 450 BSIM-CMG devices, device loading takes about 5 ms for each Newton iteration, and the solver needs 3.9 iterations for each 2 ps step. The operating point with its gmin and source stepping adds about 35 s. KLU gave the same speed. A 500 ns lock run therefore takes about 105 CPU-minutes, and the whole bench with its ring runs about 110, against a budget of 25 minutes a corner and a limit of 45 minutes on the loop bench. This is not fixed. The lock run now writes its waveform every 50 ns, so a run cut short still leaves its record. The figures come from the 6 ns start run, a 30 ns loop run and the 500 ns lock run at tt, all made by loop.sh.
