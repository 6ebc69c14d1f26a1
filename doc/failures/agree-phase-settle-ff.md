# Agree phase settling at ff

The first agree bench run at ff missed agree_phase_settle: the model settled 100 ns after the 20 ps reference step and the fitted loop 68 ns after it, 47.06 % apart against at most 20 %. The other three agree rows were met at ff (phase peak 7.00 %, ratio peak 5.14 %, ratio settling 4.00 %), and all four at tt. Run: `signoff sim signoff/bobriq.toml agree --corner ff` at commit 2ec22c4, band 10, trim 1, N = 18.

The fitted loop starts at its lock voltage with its first DIV edge on the first REF edge, so DIV - REF at the PFD starts at minus the reference buffer's delay (-21.0 ps at ff). Its static phase error is about -28 ps, and the slow mode near the filter zero carries the error there at about 0.6 ps a cycle, so it was -27.4 ps on the last edge before the step and still falling. After the step the fitted error overshot to -25.2 ps and went on drifting down to -26.5 ps at the end of the record, so its overshoot stayed inside the 10 % band around the final error. The model starts settled at -7.1 ps, overshoots to -2.9 ps and returns by 0.15 ps a cycle, and it left the band only after 25 cycles. The settling times therefore compare a settled model with a fitted loop that is still on its way into lock, not the two loops' responses alone.

The model's static phase error (-7.1 ps at ff, -4.1 ps at tt) is also far from the fitted loop's (about -28 and -22 ps), which the agree rows do not cover.

The fix is to start the fitted loop in lock: its DIV edge at its own static phase error and its filter nodes at their values in lock, for example from a snapshot of a longer fitted run. That was not built; the agree bench instead takes each side's response less an unstepped twin from the identical start, with the final value known (0 after the phase step) and the settling time interpolated within the cycle (design review DR28), which takes the creep out of the response. In the clean-clone CI run at commit 6aaa227 the row was met at 0.35 % at ff (model 114.5 ns against the fitted loop's 114.1 ns, band 11, trim 4).

On the tree with the CTAT bias leg, the pump of 13 + trim units and the preset DAC, `BOBRIQ_RATIO=18 signoff sim signoff/bobriq.toml agree --corner ff` took band 11 and trim 3 (4 after the RATIO write) and still missed the row, at 21.43 % (the model settled 88 ns after the step, the fitted loop 112 ns after it). The other three rows were met (phase peak 4.27 %, ratio peak 3.48 %, ratio settling 2.22 %).
