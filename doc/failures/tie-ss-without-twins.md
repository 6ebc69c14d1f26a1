# Tie at ss without twins

Symptom: in the clean-clone CI run at commit 6aaa227 (schematic), loop_correction at ss was 20.98 % against at most 20 %: nine cycles after the 20 ps reference step the whole transistor loop had corrected 13.85 ps and the fitted loop 17.53 ps. The tie ran in the agree band at N = 18 (band 1, trim 2, vctrl 0.175 V), with the step on the twelfth edge of both runs, and compared each run's error with its value before the step. tt gave 11.32 % and ff 5.70 %.

Cause: both runs start from the fitted loop's settled state (DIV - REF at -11.7 ps, where the model settled), which is not the whole loop's. An unstepped copy of the whole run (the tie deck with the step taken out, not committed) went from -12.1 ps through -5.6 ps at the third cycle to -19.7 ps at the nineteenth, so after the step the whole loop was still drifting by about -0.3 ps a cycle toward its own error, and the drift read as a lag in its correction. The same copy's errors taken off the whole run, and the fitted twin's off the fitted run, gave 6.35 %.

Fix: the agree bench runs the whole loop's unstepped twin beside the tie and takes each side's response less its twin (bobriq-measure correction --twin and --fitted-twin), as the design review's DR28 asks of the agree steps. Each side is compared from its own step, so the whole loop takes its step on the fourth edge and its two runs hold 12 edges each, about the cost of the former single run of 20.

Run: `signoff sim signoff/bobriq.toml agree --corner ss` at commit 6aaa227 gives the miss; with the fix, the clean-clone CI runs at commits 0e4b9dd and 6259e5d gave 5.42, 7.96 and 7.86 % at tt, ss and ff.
