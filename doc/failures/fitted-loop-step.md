# Fitted loop stops with a maximum step above 4 ps

The fitted runs of the loop bench (transistor refbuf, PFD, pump, filter and bias around the fitted ring and divider) cost about half of the bench, 1019 of 2108 CPU-s at tt in the clean-clone CI run. Their ring draws only the divided edge, so a longer maximum step was tried to make them cheaper. No longer step was found that runs at every corner and leaves the figures where the 4 ps runs put them, so the fitted runs keep 4 ps.

## 1. Runs

The runs are scratch copies of run 1 (fitted_settle, 130 cycles from 200 ps of error) from the clean-clone CI run, at tt and ff, with only the options and the maximum step changed. The following table lists them. The cost is given as Newton iterations, because the CPU time of one iteration varied from 1.0 to 2.6 ms with the load of the machine.

| Corner | Step | Options | Result |
|---|---|---|---|
| tt | 4 ps | method=trap (bench) | 519 ns, 284720 iterations, lock_pp 0.887 ps |
| tt | 8 ps | method=trap | stops at 63.40 ns (vcp_en#branch) |
| tt | 8 ps | xmu=0.4 | stops at 63.40 ns (vsel0#branch) |
| tt | 8 ps | method=gear | 519 ns, 152159 iterations, lock_pp 1.462 ps |
| tt | 16 ps | method=trap | stops at 17.05 ns (ref_in) |
| tt | 16 ps | method=gear, also with maxord=2 | stops at 25.02 ns (ref_in) |
| tt | 16 ps | xmu=0.4 | stops at 5.46 ns (ref_in) |
| tt | 16 ps | itl4=100, or trtol=1 | stops at 17.05 and 17.04 ns (ref_in) |
| tt | 16 ps | abstol=1e-10 vntol=1e-5 | stops at 25.02 ns (ref_in) |
| tt | 16 ps | chgtol=1e-16, 1e-17, 1e-18 | stops at 17.05, 53.03 and 89.12 ns |
| ff | 4 ps | method=trap (bench) | 519 ns, 280566 iterations, lock_pp 0.121 ps |
| ff | 8 ps | method=trap | 519 ns, 151516 iterations, lock_pp 0.074 ps |
| ff | 8 ps | method=gear | stops at 45.47 ns (ref_in) |

With chgtol=1e-18 the run took more CPU time for each nanosecond than at 4 ps, so a tighter charge tolerance is no cure. Runs at 6 ps at tt and ff were stopped unfinished to free their cores.

## 2. Cause

Every stop falls on an edge of the fitted DIV, alone or together with a reference breakpoint (63.40 ns is the falling reference edge of cycle 16, which the falling DIV edge meets there). The DIV edge is a tanh drawn by a B source, so it sets no breakpoint, and the charge it moves on the kit's gate capacitance is far below the default chgtol of 10 fC, so the truncation error never shortens the step for it. At 16 ps the edge is crossed in three steps. In the last accepted points of the 16 ps run at tt, clk_div rose from 0.17 to 0.50 V and the PFD node d2 fell from 0.70 to 0.45 V within one step, and the next step did not converge at any size down to the minimum. Under the trapezoidal rule ref_in and clk_ref also toggle by 0.1 mV from step to step (ref_in sees 50 Ohm against the refbuf's input, a pole of about 15 fs). Gear integration removes that toggling but stops on the same edges.

At 4 ps every edge holds about eight points, and every fitted run of the bench has completed at tt, ss and ff.

## 3. Where a longer step ran

The two 8 ps runs that completed moved the figures. At tt (gear) lock_pp rose from 0.887 to 1.462 ps and the error trace of run 1 differed from the 4 ps trace by up to 5.2 ps (cycle 68). At ff (trapezoidal) the trace differed by up to 28.3 ps at cycle 23, 4.9 % of its 580 ps peak, and by 0.9 ps after 130 cycles. An error of that size would take a fifth of the 20 % allowed to the model's agreement rows, so even a step that ran at one corner could not be used there.

## 4. Outcome

The fitted runs keep their 4 ps maximum step at every corner, and the loop bench's cost is unchanged. The fitted loop's ring fit, calibration run and decks moved into one sourced script, which the agree bench uses as well. A cheaper fitted run needs the DIV edge to be seen by the step control, for example a breakpoint at each edge that the fitted ring predicts, which ngspice's B source cannot set.
