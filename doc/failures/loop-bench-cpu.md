# Loop bench over its CPU budget

The transistor loop at tt costs about 12 s of CPU for each nanosecond of circuit time with a 2 ps step, five times the 2.5 s/ns of the budget. The deck holds 450 BSIM-CMG devices, device loading takes about 5 ms for each Newton iteration, and the solver needs 3.9 iterations for each 2 ps step. The operating point with its gmin and source stepping adds about 35 s. KLU gave the same speed. The 500 ns lock run at tt took 5947 CPU-s, and it reached 0.885 ps of peak-to-peak edge error.

The step was raised to 4 ps, which is 1/50 of a 5 GHz cycle. In a 5 ns closed-loop run at tt this moved the ring by 0.09% in frequency, which the loop absorbs, left the spread of its periods at 0.26 ps, and brought the cost to about 4.9 s/ns (a 30 ns run by loop.sh took 187 CPU-s). In the clean-clone CI run of 2026-12-20 the whole bench took 3421 CPU-s at tt and 3164 at ss, still over the 25-minute budget, and the bench's limit in the sign-off configuration is 90 minutes. The lock run writes its waveform every 50 ns, so a run cut short still leaves its record.

Run: the lock runs above were not kept as commands. `make loop CORNER=tt N=20 FULL=1` now runs the whole transistor loop for 500 ns at the 4 ps step, and LOOP_TSTOP sets its length. No committed bench runs it at a 2 ps step, so none reproduces the first cost.
