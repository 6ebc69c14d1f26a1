# Agree phase settling at tt

The agree bench at tt missed agree_phase_settle, a row that had been met at tt (0.00 % in the clean-clone CI run at commit aa53012): the model settled 32 ns after the 20 ps reference step and the fitted loop 88 ns after it, 63.64 % apart against at most 20 %. The other three rows were met (phase peak 4.94 %, ratio peak 4.56 %, ratio settling 1.72 %). The run was `BOBRIQ_RATIO=18 signoff sim signoff/bobriq.toml agree --corner tt` on the tree with the CTAT bias leg, the pump of 13 + trim units and the logic's new trim rule, from the schematic and the model. It took band 5, trim 5 and trim 6 after the RATIO write.

The cause is the one of the failure note "Agree phase settling at ff". The fitted loop is not in lock when the step comes: its error rises from -21.0 ps at cycle 2 to -4.1 ps at cycle 11. After the step it overshoots to +0.30 ps at cycle 29 and then falls to -2.50 ps at cycle 56, the last before the RATIO write, still falling by about 0.08 ps a cycle. The final error is the mean of the last five of those cycles (about -2.3 ps), so the overshoot lies outside the 10 % band (2.37 ps) until cycle 33. The model starts settled at -1.9 ps and stays inside its band from cycle 20.

The committed step deck does not cause the miss. The former generated deck run with the same values gives the same 63.64 %, and a phase peak of 4.89 % against 4.94 %.

Fix: the agree bench now takes each side's response less an unstepped twin from the identical start, settles it against the known final value (0 after the phase step) interpolated within the cycle, and follows the phase step for 60 cycles (design review DR28). In the clean-clone CI run at commit 6aaa227 the row was met at 3.03 % at tt (model 112.9 ns, fitted loop 116.4 ns), 12.74 % at ss and 0.35 % at ff.

Run: `BOBRIQ_RATIO=18 signoff sim signoff/bobriq.toml agree --corner tt` (phase_settle_err_pct).
