# Loop gain follows the curvature of the ring's tuning curve

The first runs of the model bench missed three rows of the loop model. The table below gives the failing figures, each with the loop that set it. All figures are from the model on the characterisation of the same bench run (signoff sim of the model bench, five ring points a band).

| Corner | Row | Figure | Limit | Band | N | Trim | Lock point |
|---|---|---|---|---|---|---|---|
| tt | bandwidth_low | 3.19 MHz | at least 5 MHz | 6 | 18 | 3 | 0.482 V |
| ss | bandwidth_high | 12.13 MHz | at most 12 MHz | 1 | 19 | 1 | 0.261 V |
| ss | phase_margin | 45.9 deg | at least 50 deg | 1 | 19 | 1 | 0.261 V |
| ff | bandwidth_low | 4.10 MHz | at least 5 MHz | 12 | 19 | 2 | 0.428 V |

The logic trims the pump from the two-point secant of the band between 0.25 and 0.75 of vdd, while the loop runs on the local slope at its lock point. The ring's curve is steep at the low end of the window and flattens towards the top, so the two differ by up to a factor of two. The slopes below are from the ring points of the same runs, and of earlier runs with two more points a band (3/8 and 5/8 of vdd).

| Corner | Band | Secant | Slope near the lock point |
|---|---|---|---|
| tt | 6 | 2.06 GHz/V | 0.60 GHz/V from 0.4375 to 0.525 V |
| ss | 1 | 3.25 GHz/V | 4.14 GHz/V from 0.166 to 0.333 V |
| ff | 12 | 2.19 GHz/V | 1.96 GHz/V from 0.3675 to 0.4594 V, 0.44 GHz/V from 0.4594 to 0.5513 V |

At tt and ff the loop gain near the top of the window is therefore well under its target, which takes the crossover under 5 MHz. At ss the gain near the bottom is about 1.3 times the target with every RC product at 1.44, which is the weakest case named in the architecture's loop dynamics section (48 deg there, 45.9 deg here with the measured pump and varactor). This is design review finding DR17, now measured on the blocks. Cold start met its row at every corner.

Because the slope changes so fast, the figures also depend on how finely the curve is sampled. The runs with seven points a band gave 2.86 MHz at tt, 12.15 MHz and 46.1 deg at ss and 4.87 MHz at ff, against 3.19, 12.13, 45.9 and 4.10 with five. The bench keeps five points, because seven took the ff run to 1071 CPU-s against its budget of 800. A flat curve removes most of that sensitivity.

The fix is the flat tuning curve that the architecture requires, with the local slope within 10% of the secant over the middle half of the window at every corner. It belongs to the ring's varactors, which are being redesigned. The rows stay open until that lands, after which the model bench is run again at every corner.

Run: the model bench at tt, ss and ff (`signoff sim signoff/bobriq.toml model --corner C`) on the ring before its varactors were reworked. That ring is no longer in the design, so no committed target reproduces the table, and the same command gives the figures of the present ring.
