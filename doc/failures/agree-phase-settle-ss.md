# Agree phase settling at ss

The first agree bench run at ss missed agree_phase_settle: the model settled 28 ns after the 20 ps reference step and the fitted loop 116 ns after it, 75.86 % apart against at most 20 %. The phase peak (15.05 %), the ratio peak (8.49 %) and the ratio settling (3.39 %) were met. Run: `signoff sim signoff/bobriq.toml agree --corner ss` at commit e847617 (with an output folder of its own), band 1, trim 1, N = 18.

The cause is the one of the failure note "Agree phase settling at ff". The fitted loop starts at its lock voltage with DIV − REF at -26.1 ps, and it is not in lock when the step comes: its error rises to -13.9 ps over the eleven cycles before the step. After the step it returns to -14.1 ps within 13 cycles and then creeps down at about 0.2 ps a cycle toward its static error, reaching -19.7 ps on the last cycle before the RATIO write. The final error is the mean of those last five cycles, so the fitted loop counts as settled only once the creep reaches the 2 ps band around it, 29 cycles after the step. The model starts settled at -2.8 ps and returns to within its band after 7 cycles.

The fix is the same as at ff: start the fitted loop in lock, with its DIV edge at its own static phase error and its filter nodes at their values in lock. The row stayed missed on band 2.

With the preset band now chosen by the logic's rule (N · fref in the window at N = 18, and the band kept on the RATIO write to 19), band 2 no longer qualifies at ss: 4.75 GHz lies above its frequency at 0.75 of vdd (4.747 GHz), and the bench takes band 1. There the row was met at 0.00 % (both loops settled 36 ns after the step), with the phase peak at 3.78 %, the ratio peak at 6.04 % and the ratio settling at 0.00 %, in `BOBRIQ_RATIO=18 signoff sim signoff/bobriq.toml agree --corner ss` on the tree with the CTAT bias leg, the pump of 13 + trim units and the preset DAC (band 1, trim 2). The fitted loop locks there at 0.182 V, near the bottom of the window.

Fix: the agree bench now takes each side's response less an unstepped twin from the identical start, settles it against the known final value (0 after the phase step) interpolated within the cycle, and follows the phase step for 60 cycles (design review DR28). In the clean-clone CI run at commit 6aaa227 the row was met at 12.74 % at ss (band 1, trim 2).
