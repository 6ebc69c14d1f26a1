# Cold start found no band-moved start on the round test file

Symptom: once the line was judged one cycle after the high point's read, `bobriq-model coldstart tests/cases/loop_round.char --ratio 18` found no plant of its scan that moved the band and locked, so the command failed, and with it the loop model's test `loop.sim_coldstart_trace`. Before, one plant of the scan (slope 0.5, ring scale 0.925) had moved the band, and that start now failed calibration: its carried line gave low + high 594 and d 19 at N = 18, so 7 x 18 + 45 = 171 against 8 x 19 = 152.

Cause: the band-moved starts sit in narrow ranges of ring scale, where the searched band's line just misses the target and the next band's carried line just reaches it. The scan stepped the ring scale by 0.5 %, so a one-cycle shift of the count windows was enough to lose its only case. The cold-start figure is now the larger of the plain and band-moved starts, and a scan with no band-moved start fails.

Fix: the scan steps the ring scale by 0.25 % from 0.900 to 1.100, first at slopes of 0.5, 0.35 and 0.25. It finds 3 band-moved starts on the round test file at N = 18 and 4 to 9 at each ratio on tests/cases/model_tt.char, at twice the cost (about 13 CPU-s for one ratio on the round file).

The same scan then found no band-moved start at ss. The model bench at ss (`signoff sim signoff/bobriq.toml model --corner ss`, on the circuits with the CTAT bias, the pump of base 13 and the 6-bit preset) failed its cold start with "no plant of the scan moved the band in step 3 and locked in the window". Every plant of the scan that moved the band went on to fail calibration, because at ss adjacent bands overlap by 38 % of their step, so a slope cut to half or less leaves the target beyond the reach of both bands' lines. Slopes of 0.9, 0.75 and 0.6 were added to the scan. On that run's characterisation at ss the scan then found 9 band-moved starts (7 at 0.75 and 2 at 0.9), the slowest 2.924 us, and 4 at tt and 3 at ff with the slowest at 2.924 and 2.936 us, all from the model.

Run: `build/model/bobriq-model coldstart tests/cases/loop_round.char --ratio 18` after `make model`. No committed build holds the coarser scan with the later line check, so no committed target reproduces the failure.
