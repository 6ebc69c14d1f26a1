# Fitted loop stops with a maximum step above 4 ps

The fitted runs of the loop bench (transistor refbuf, PFD, pump, filter and bias around the fitted ring and divider) cost about half of the bench, 1019 of 2108 CPU-s at tt in the clean-clone CI run, and most of the agree bench. Their ring draws only the divided edge, so a longer maximum step was tried to make them cheaper. With the default tolerances no step above 4 ps runs at every corner and leaves the figures in place. Run 1's settling run now takes an 8 ps maximum step with chgtol=1e-16, at about 58 % of its former CPU time a reference cycle, short of the third that was aimed at. The fitted step runs of the loop and agree benches kept 4 ps and the default tolerances, because at 8 ps their figures moved. Every fitted run now takes a 16 ps maximum step, with a pacing node in the fitted divider that holds the step short across each DIV edge and with tighter tolerances (sections 7 and 8).

## 1. Runs

The runs are copies of the run 1 deck (fitted_settle, 130 cycles from 200 ps of error) that the loop bench leaves in its run folder, taken from the clean-clone CI run at tt and ff, with only the options and the maximum step changed. The loop bench (`signoff sim signoff/bobriq.toml loop --corner tt`) writes the same deck, and `--at` does not reach its options, so the variants are edits of that deck. The following table lists them. The cost is given as Newton iterations, because the CPU time of one iteration varied from 1.0 to 2.6 ms with the load of the machine.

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


## 4. Later runs

A second set of copies of the run 1 deck was taken from the loop bench run at tt at commit a4b94ee (`signoff sim signoff/bobriq.toml loop --corner tt`), whose figures are those of the release to the digit (lock_pp 0.887 ps, correction 16.98 %). Each was compared with that run's 4 ps trace of DIV-REF, cycle by cycle. The CPU times were taken with /usr/bin/time from the ngspice process while two loop benches ran beside it. The following table lists the runs, of 40 ns (10 cycles), 100 ns or the whole 519 ns.

| Step | Change | Result |
|---|---|---|
| 4 ps | none | 519 ns, 281793 iterations, 131314 points, 686 CPU-s |
| 2 ps | none | 40 ns, 0.58 ps from the 4 ps trace at cycle 10 |
| 4 ps | DIV edge from the XSPICE square model | stops at 1.184 ns, at the first DIV edge (vsel0#branch) |
| 8 ps | 10 pF on the DIV source | 40 ns, 3.7 ps from the 4 ps trace at cycle 10 |
| 16 ps | 10 pF on the DIV source | stops at 9.45 ns, on the first REF edge (ref_in) |
| 16 ps | 10 pF on the DIV source, method=gear | 40 ns, 3.3 ps off at cycle 10; the whole run stops at 325.5 ns (ref_in) |
| 16 ps | 10 pF on the DIV source, trtol=1 | 40 ns, 1.6 ps off at cycle 10 |
| 16 ps | 10 pF on the DIV source, chgtol=1e-16 | 40 ns within 1.1 ps; the whole run stops at 45.01 ns on a DIV edge |
| 16, 20 ps | 100 pF on the DIV source, chgtol=1e-16 | stop at 57.03 and 41.01 ns, on DIV edges |
| 32 ps | 10 pF on the DIV source, chgtol=1e-16 | stops at 1.19 ns |
| 16 ps | 10 pF on the DIV source, chgtol=1e-17 | stops at 5.15 ns |
| 16, 24 ps | chgtol=1e-16, method=gear | 100 ns, 3.0 and 3.1 ps off after 25 cycles |
| 16, 24 ps | chgtol=1e-16, xmu=0.45 and 0.4 | stop at 77.09 and 31.01 ns |
| 12 ps | chgtol=1e-16 | 519 ns, 133597 iterations, at most 1.36 ps off, lock_pp 0.779 ps |
| 10 ps | chgtol=1e-16 | 519 ns, 149981 iterations, 317 CPU-s, at most 0.93 ps off (cycle 13), lock_pp 0.909 ps |
| 8 ps | chgtol=1e-16 | 519 ns, 174158 iterations, 399 CPU-s, at most 0.95 ps off (cycle 15), lock_pp 0.891 ps |

The capacitor on the DIV source loads only the ideal source, so it was meant to let the truncation error see the edge without touching the loop. It did not shorten the steps across the DIV edge, and the 10 ps runs with and without it took 58814 and 58717 points.

The square code model integrates its phase at every time point and sets a temporary breakpoint at each edge it predicts, which is the breakpoint the note above asked for. Its control, f(vctrl)/N in GHz with an identity table, gave the right edges alone, but in the loop it stopped on its first edge with a step of 5e-24 s. It predicts the edge again at every Newton iteration from a control that moves with vctrl, keeps the smallest prediction as the breakpoint and the last one for its output, so the step can land just short of the edge and leave a step of almost nothing, which the transistor deck does not take. Any XSPICE device also lowers trtol to 1 for the whole deck unless xtrtol is set. The d_osc model was read in the ngspice source and not run. It fixes each half period from its control at one call three quarters of the way through, so its edge would not follow vctrl over the last quarter, in which the pump acts.

With chgtol=1e-16 the gate charges of the refbuf, PFD and pump count in the truncation error, so their edges set the step and the maximum step bounds only the quiet stretches. In a cycle in lock of the 10 ps run, 69 of 449 points lie within the 130 ps after each REF edge, at 0.2 to 7 ps, and the other 380 sit at 10 ps. The DIV edge is still crossed in steps of the maximum (clk_div at 0.02, 0.08, 0.21 and 0.40 V on successive 10 ps steps), because before the PFD responds nothing in the deck moves enough charge. The stops at 57.03 ns at tt and at 121.164 ns at ff (section 5), whose last points were read, fall on such an edge.

The fitted step run (20 cycles from lock) was also run at 2 ps from the same bench run. Its trace differs from the 4 ps trace by at most 0.16 ps, and the 10 ps trace differs from the 2 ps one by up to 0.53 ps (cycle 20), so the longer step costs accuracy against the 4 ps run rather than gaining it.

## 5. Loop bench runs

The loop bench ran with chgtol=1e-16 and a 10 ps step at commit 817b00e (`LOOP_JOBS=1 signoff sim signoff/bobriq.toml loop --corner tt`, and the same at ff). At tt it gave lock_pp 0.909 ps against 0.887 ps and correction_err_pct 17.72 against 16.98 %, with run 2 unchanged (static phase 22.33 ps), for 1140.3 CPU-s against 1526.2 CPU-s at commit a4b94ee. The fitted corrections after the step moved by up to 0.24 ps (17.322 to 17.560 ps at cycle 9). At ff run 1 stopped at 121.164 ns on a rising DIV edge (ref_in), which clk_div crossed in 10 ps steps, after 833.5 CPU-s of the bench. A scratch copy of that deck ran its 519 ns at 8 ps (179396 iterations, lock_pp 0.140 ps) and at 6 ps (220611 iterations, lock_pp 0.138 ps), against 0.121 ps in the release, so the next bench runs took 8 ps.

At 8 ps in every fitted run (commit 04fd086, the same commands, and `MODEL_JOBS=1 signoff sim signoff/bobriq.toml agree --corner tt`) the loop bench ran at tt and ff and the agree bench at tt. The following table compares them with the release.

| Figure | tt release | tt 8 ps | ff release | ff 8 ps |
|---|---|---|---|---|
| lock_pp_ps | 0.887 | 0.891 | 0.121 | 0.140 |
| static_phase_ps (run 2) | 22.33 | 22.33 | 21.05 | 21.054 |
| correction_err_pct | 16.98 | 18.95 | 10.71 | 13.26 |
| Loop bench cpu_s | 1526.2 | 1287.1 | 1524 (CI) | 1263.7 |
| phase_peak_err_pct | 3.73 | 4.70 | | |
| phase_settle_err_pct | 16.67 | 16.67 | | |
| ratio_peak_err_pct | 7.04 | 6.97 | | |
| ratio_settle_err_pct | 3.45 | 3.45 | | |
| Agree bench cpu_s | 1050 (CI) | 771.9 | | |

The tt release column of the loop bench is the run at commit a4b94ee. The correction moved by 2.0 and 2.6 points and the phase peak agreement by 1.0 point, because the fitted step run's trace moved by up to 0.69 ps from the 2 ps run (cycle 18), against 0.16 ps at 4 ps. The corrections after the step rose by up to 0.39 ps (14.020 to 14.411 ps at cycle 7 at tt). lock_pp moved by 0.004 ps at tt and 0.019 ps at ff, against its limit of 2 ps.

At ss the same commit gave lock_pp 13.101 ps against 12.75 ps in the release (the lock row is already open there, because run 1 is still settling after 130 cycles), correction_err_pct 15.99 against 16.05 % and static phase 19.34 ps, for 1306.8 CPU-s. The settling run took 168836 iterations.

## 6. Outcome

Run 1's settling run takes chgtol=1e-16 and an 8 ps maximum step (commit 8d41002), and every other fitted run, the loop bench's step run and the agree bench's run, keeps its 4 ps deck unchanged (the step deck of the tt run below matches that of commit a4b94ee line by line, apart from the run folder in its paths). The loop bench at that commit (`LOOP_JOBS=1 signoff sim signoff/bobriq.toml loop --corner tt`, and the same at ff) gave the following figures, with three benches running on the machine.

| Figure | tt release | tt | ff release | ff |
|---|---|---|---|---|
| lock_pp_ps | 0.887 | 0.891 | 0.121 | 0.140 |
| static_phase_ps (run 2) | 22.33 | 22.33 | 21.05 | 21.054 |
| correction_err_pct | 16.98 | 16.98 | 10.71 | 10.71 |
| cpu_s | 1526.2 | 1434.1 | 1524 (CI) | 1441 |

The settling run at tt costs 3.07 CPU-s a reference cycle against 5.28 before (399 and 686 CPU-s for its 130 cycles, the deck copies of section 4), which is 58 %, and 62 % of the Newton iterations. At ff it takes 64 % of the former iterations. The step runs and the agree bench cost what they did, and the agree figures are those of the release, since their decks did not change. At ss the settling run's lock_pp is that of the 8 ps run above (13.101 ps), and the loop bench was not run at ss at commit 8d41002, nor the agree bench at ss or ff.

A third of the former cost would need the DIV edge resolved without a short step everywhere. The B source sets no breakpoint, a capacitor on it did not reach the truncation error, and the square model's breakpoints stop the transistor deck. A code model that schedules the edge as an event from the integrated phase was not tried.

## 7. Step pacing

The trace of a fitted step run moves with the maximum step for two reasons, which were told apart on copies of the loop bench's step deck (20 cycles, 79 ns) from its run at tt at commit ac82891 (`signoff sim signoff/bobriq.toml loop --corner tt`). Each copy was compared with a copy run at a 2 ps maximum step, cycle by cycle on DIV-REF.

The first is the DIV edge, which at 8 ps is crossed in steps of the maximum, so that the PFD sees it as a few straight segments. A pacing node was added to the fitted ring and divider (benches/behavioural/ring_div_model.sp). It carries a sine whose phase is pace·asinh(dt/pace_tau), where dt is the time to the nearest DIV edge, taken from the same integrated phase as the edge. Its frequency peaks at each edge, rising or falling, so the truncation error of its charge on 1 pF shortens the step there and leaves the rest of the cycle to the maximum step. With pace=4.15 and pace_tau=20 ps and trtol=1, the step falls from 16 ps to 8 ps about 70 ps before a DIV edge and to 4 and 2 ps on the way to it. The node loads nothing in the loop.

The second is the truncation error that the default trtol of 7 lets through. With chgtol=1e-16 and no pacing, the trace drifted from the 2 ps run by 0.31 ps at 4 ps. With trtol=1 it stays within 0.16 ps at 8 to 64 ps, because the pacing node and the transistor edges then set the step.

The following table lists the copies of the step deck. The CPU time was taken with /usr/bin/time from the ngspice process while one to three other runs shared the machine, so the Newton iterations are the steadier measure of cost. The 2 ps copy took 83069 iterations and 81.3 CPU-s.

| Step | Options | Pacing | Iterations | CPU-s | Largest difference from 2 ps (ps) |
|---|---|---|---|---|---|
| 4 ps | none (bench before) | no | 42437 | 67.3 | 0.164 |
| 4 ps | chgtol=1e-16 | no | 44564 | 49.2 | 0.312 |
| 8 ps | chgtol=1e-16 | no | 25690 | 31.2 | 0.692 |
| 8 ps | chgtol=1e-16 | yes | 26085 | 33.3 | 0.534 |
| 6 ps | chgtol=1e-16 | yes | 32311 | 38.4 | 0.354 |
| 8 ps | chgtol=1e-16 reltol=1e-4 | yes | 37431 | 53.0 | 0.132 |
| 8 ps | trtol=1 | yes | 27476 | 33.0 | 0.640 |
| 8 ps | chgtol=1e-16 trtol=1 | no | 32684 | 34.2 | 0.208 |
| 8 ps | chgtol=1e-16 trtol=1 | yes | 34064 | 47.6 | 0.156 |
| 16 ps | chgtol=1e-16 trtol=1 | no | 23621 | 28.5 | 0.206 |
| 16 ps | chgtol=1e-16 trtol=1 | yes | 26027 | 25.0 | 0.149 |
| 32 ps | chgtol=1e-16 trtol=1 | yes | 22752 | 28.4 | 0.159 |
| 64 ps | chgtol=1e-16 trtol=1 | yes | 21862 | 32.1 | 0.154 |
| 16 ps | chgtol=1e-16 trtol=2 | yes | 22845 | 33.8 | 0.219 |
| 16 ps | chgtol=1e-16 trtol=3.5 | yes | 20217 | 28.1 | 0.328 |
| 16 ps | trtol=1 | yes | 19239 | 37.6 | 0.710 |
| 16 ps | chgtol=3e-15 trtol=1 | yes | 20202 | 26.8 | 0.211 |
| 16 ps | chgtol=1e-15 trtol=2 | yes | 19503 | 21.5 | 0.239 |
| 16 ps | chgtol=1e-15 trtol=1 | yes | 21833 | 37.4 | 0.076 |

The last row is what the step runs of the loop and agree benches now take. It is closer to the 2 ps run than the 4 ps deck it replaces, for 51 % of its iterations. A 16 ps maximum step was kept rather than 32 or 64 ps, which saved few iterations here and stopped the settling run (below).

The settling run (130 cycles, 519 ns) behaves differently, because its pump pulses are long while the loop settles. The following table lists copies of its deck from the same bench run, compared with the copy at 4 ps and default options (the release's settings), whose lock_pp is 0.887 ps.

| Step | Options | Pacing | Iterations | CPU-s | lock_pp (ps) | Largest difference from 4 ps (ps) |
|---|---|---|---|---|---|---|
| 4 ps | none | no | 281793 | 419.4 | 0.887 | |
| 8 ps | chgtol=1e-16 (bench before) | no | 174158 | | 0.891 | 0.946 (cycle 15) |
| 16 ps | chgtol=1e-16 trtol=1 | yes | 189479 | 299.3 | 0.877 | 1.175 (cycle 13) |
| 16 ps | chgtol=1e-16 | yes | 121792 | 162.0 | 0.904 | 1.269 (cycle 14) |
| 16 ps | chgtol=1e-15 | yes | 106270 | 141.3 | 0.328 | 3.036 (cycle 31) |
| 32 ps | chgtol=1e-16 | yes | | | | stops at 29.0 ns (ref_in) |
| 64 ps | chgtol=1e-16 | yes | | | | stops at 3.17 ns (ref_in) |

The settling run takes the fourth row, at 70 % of the iterations of the 8 ps run before. Over the last ten cycles, which lock_pp reads, it lies within 0.22 ps of the 4 ps trace, against 0.19 ps for the 8 ps run.

The pacing node was also run alone, in a deck that holds only it with a fixed DIV phase, over 80 ns and 41 DIV edges. With trtol=1 it shortened the step below 8 ps at every edge, at 16 ps and at 32 ps. With the default trtol it did so at 35 edges at 16 ps and at 6 at 32 ps, because the truncation error is estimated from the points already taken, and a sine sampled that coarsely can pass for a smooth curve. In the settling run, which keeps the default trtol, the pacing is therefore not sure to act at every edge, and its figures were checked directly (the table above).

The agree bench's fitted run (136 cycles, 543 ns) was copied from the agree bench run at tt at commit ac82891 (`signoff sim signoff/bobriq.toml agree --corner tt`) and run at 2 ps as the reference. The following table gives its four agreement figures, from the same model figures, and the largest difference of each trace from the 2 ps trace, before and after the RATIO write.

| Step | Options | Pacing | Iterations | CPU-s | phase peak (%) | phase settle (%) | ratio peak (%) | ratio settle (%) | Difference from 2 ps (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 2 ps | none | no | 575390 | 720.9 | 3.87 | 16.67 | 6.94 | 3.45 | |
| 4 ps | none (bench before) | no | 295311 | | 3.73 | 16.67 | 7.04 | 3.45 | 0.73, 0.63 |
| 16 ps | chgtol=1e-16 trtol=1 | yes | 197170 | 230.3 | 3.67 | 16.67 | 6.93 | 3.45 | 0.15, 0.14 |
| 16 ps | chgtol=1e-15 trtol=1 | yes | 157785 | 204.3 | 3.69 | 16.67 | 6.96 | 3.45 | 0.14, 0.40 |

The 4 ps trace of the release drifts by up to 0.73 ps from the 2 ps trace over the 45 cycles after the phase step, so it was the least accurate of the three, and the agreement figures move by at most 0.2 points between the rows.

## 8. Bench runs

The loop bench was run at tt at commit ac82891, before the change, and at commit 5caa672, after it, side by side with LOOP_JOBS=1 each (`LOOP_JOBS=1 signoff sim signoff/bobriq.toml loop --corner tt`), so that both met the same load. The following table compares them.

| Figure | Before (ac82891) | After (5caa672) |
|---|---|---|
| lock_pp_ps | 0.891 | 0.904 |
| static_phase_ps | 22.33 | 22.33 |
| spur_dbc | -62.785 | -62.785 |
| power_mw | 0.92273 | 0.92273 |
| miscounts | 0 | 0 |
| correction_err_pct | 16.98 | 16.90 |
| Settling run, analysis (s) | 257.8 | 166.9 |
| Step run, analysis (s) | 73.3 | 39.5 |
| cpu_s | 783.0 | 660.5 |

The bench takes 84 % of its former CPU time. The rest of it is transistor runs at the 4 ps step on which the ring's frequency depends (run 2 with about 320 s of analysis, the calibration, the pre-run and the ring points), about 450 of the 660 CPU-s, so no change to the fitted runs alone can take the bench below about 70 %.

The agree bench was run at tt at the same two commits with MODEL_JOBS=1 (`MODEL_JOBS=1 signoff sim signoff/bobriq.toml agree --corner tt`), each beside one other run of one process. The following table compares them.

| Figure | Before (ac82891) | After (5caa672) |
|---|---|---|
| phase_peak_err_pct | 3.73 | 3.69 |
| phase_settle_err_pct | 16.67 | 16.67 |
| ratio_peak_err_pct | 7.04 | 6.96 |
| ratio_settle_err_pct | 3.45 | 3.45 |
| Fitted run, iterations | 295311 | 157785 |
| Fitted run, analysis (s) | 417.6 | 197.8 |
| cpu_s | 589.1 | 390.1 |

The bench takes 66 % of its former CPU time. The model's figures are unchanged to the digit, and the fitted ones are those of the deck copy in section 7.

At ss and ff both benches were run once at commit 5caa672 (`LOOP_JOBS=2 signoff sim signoff/bobriq.toml loop --corner C`, and the agree bench in the same way with MODEL_JOBS=2 at ss and MODEL_JOBS=1 at ff). They are compared with the clean-clone CI run at commit f3769ae, whose loop and agree decks are those of commit ac82891. The CPU times of the two cannot be compared, because the CI machine took 1347 CPU-s for the loop bench at tt where this one took 667 to 783 CPU-s at commit ac82891. The following table gives the figures.

| Figure | ss before (CI) | ss after | ff before (CI) | ff after |
|---|---|---|---|---|
| lock_pp_ps | 13.101 | 12.877 | 0.140 | 0.117 |
| static_phase_ps | 19.34 | 19.34 | 21.054 | 21.054 |
| spur_dbc | -49.905 | -49.905 | -65.623 | -65.623 |
| power_mw | 0.744233 | 0.74423 | 1.23903 | 1.239 |
| miscounts | 0 | 0 | 0 | 0 |
| correction_err_pct | 16.05 | 15.99 | 10.71 | 13.24 |
| phase_peak_err_pct | 15.05 | 14.15 | 7.00 | 5.84 |
| phase_settle_err_pct | 75.86 | 75.86 | 47.06 | 47.06 |
| ratio_peak_err_pct | 8.49 | 8.48 | 5.41 | 5.27 |
| ratio_settle_err_pct | 3.39 | 3.39 | 4.00 | 4.00 |
| Loop bench cpu_s | 1287.2 | 677.0 | 1306.8 | 440.1 |
| Agree bench cpu_s | 855.8 | 401.7 | 936.3 | 262.4 |

The settling run completed at both corners, with 119699 iterations at ss and 123887 at ff. lock_pp moved by 0.22 ps at ss, where the row is open because run 1 is still settling after 130 cycles, and by 0.023 ps at ff, where the release's 4 ps run gave 0.121 ps. The phase peak agreement moved by 0.9 points at ss and 1.2 points at ff, because the fitted peak rose from 19.616 to 19.771 ps and from 22.574 to 22.822 ps. No 2 ps copy of the agree deck was run at ss or ff, so which of the two is nearer is not known there.

The correction at ff moved by 2.5 points. The step deck of that run was copied and run again at 2 ps and at 4 ps with default options, and with two other settings, against the same run 2. The following table gives the result.

| Step | Options | Pacing | Iterations | correction_err_pct | Largest difference from 2 ps (ps) |
|---|---|---|---|---|---|
| 2 ps | none | no | 83074 | 11.99 | |
| 4 ps | none (release) | no | 42546 | 10.71 | 0.465 |
| 16 ps | chgtol=1e-15 trtol=1 (bench) | yes | 23199 | 13.24 | 0.434 |
| 8 ps | chgtol=1e-15 trtol=1 | yes | 31444 | 13.48 | 0.436 |
| 16 ps | chgtol=1e-16 trtol=1 | yes | 29887 | 12.35 | 0.236 |

The 4 ps step of the release is itself 1.3 points from the 2 ps run at ff, and the bench's new settings are as far on the other side. With chgtol=1e-16 the trace stays within 0.24 ps of the 2 ps run at ff and 0.15 ps at tt, and the correction within 0.4 points (12.35 against 11.99 % at ff, 16.82 against 16.68 % at tt, where the release gave 16.98 % and the bench now 16.90 %), for about a fifth more iterations in the step runs than with 1e-15 (26027 against 21833 at tt, and 197170 against 157785 in the agree bench's fitted run). The bench takes chgtol=1e-15 because it was the one run at every corner in the time available. Whether the step runs should take chgtol=1e-16 instead is open.

## 9. Present state

Every fitted run now takes a 16 ps maximum step and the pacing node, the step runs with chgtol=1e-15 and trtol=1 and the settling run with chgtol=1e-16. On this machine the loop bench takes 84 % and the agree bench 66 % of their former CPU time at tt. Scaled to the CI run at commit f3769ae, that is about 1,130 CPU-s for the loop bench, over its aim of 1,000, and about 600 for the agree bench. Run 2, the calibration, the pre-run and the ring points of the loop bench were not changed, and they now take about two thirds of it.

## 10. Step runs at chgtol=1e-16

With the ring and outbuf scaled four times (failure note "I/Q spacing misses 3 deg at ss on the first-stage buffers"), the loop bench at ss gave correction_err_pct = 20.27 against at most 20, at cycle 6 after the step, where it had given 15.99. The whole transistor loop's correction runs about one cycle behind the fitted loop's from the first cycle after the step. C3 is not the cause: runs of the loop bench at ss with C3 at 20, 35 and 50 fF gave 20.27, 20.53 and 21.23 %.

The bench's step deck from that run was run again against the same run 2, at a 2 ps maximum step with default options and at the bench's 16 ps with chgtol=1e-16. The table below gives the result at ss.

| Step | Options | Pacing | Iterations | correction_err_pct |
|---|---|---|---|---|
| 16 ps | chgtol=1e-15 trtol=1 (bench) | yes | 20540 | 20.27 |
| 16 ps | chgtol=1e-16 trtol=1 | yes | 23495 | 19.63 |
| 2 ps | none | no | 83522 | 19.70 |

The step runs of the loop and agree benches now use chgtol=1e-16, which reads the correction as the 2 ps run does within 0.1 points, for about 14 % more iterations of the step run. The row is met at ss with 0.4 points of margin. The lag of the whole transistor loop behind the fitted one at ss is not explained.

Run: `signoff sim signoff/bobriq.toml loop --corner ss` with LOOP_JOBS=2 at commit d07f644 (20.27 %), and the same with C3 at 35 and 50 fF in copies of that commit whose lf.sp was edited and not committed. The two reruns of the step deck were copies of the bench's fitted_step.sp from the run at commit d07f644 with the options or the step changed, and were not committed.
