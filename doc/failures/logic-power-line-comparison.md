# Logic power estimate raised by the shared line comparison

Symptom: the first build of the middle-half rule and the predicted preset raised the flow bench's logic_power from 591.7 uW (the clean-clone CI run at commit aa53012) to 1105 uW, above the 1000 uW stretch row, with setup slack 0.0834 ns and hold slack 0.0277 ns still met.

Cause: the flow bench takes power with a vectorless activity of 0.1 on the inputs, which grows along chained adders. The first build judged the window rule, the middle-half rule and the preset's start from one comparison whose sum and difference came through a mux from the live tap count at the high point, from the scaling's outputs at its end, and from the stored line otherwise. The preset code was then found by a carried product, a trial adder and a bound adder of 19 bits on |e|. A synthesis-only estimate of the same libraries put 244 uW of the rise in the preset's unit and most of the rest in the cone of the shared comparison.

Fix: the line is stored first and judged one cycle later, in its own state, from the stored sum, difference and RATIO alone. The preset code is found by restoring division of 32 |e| by d, with one 17-bit subtractor, in six cycles. The flow bench then gave 896.5 uW, with no routing violation, setup slack 0.0475 ns and hold slack 0.0276 ns.

The same logic with the pump unit in rtl/bobriq_pkg.sv retuned from 5,500 to 5,660 nA, which changes only the constant trim limits, gave 1231.3 uW in `signoff run signoff/bobriq.toml --only spec` at commit 666e599, with setup slack 0.0583 ns, hold slack 0.0277 ns and no violation. Of it, 997 uW is combinational and 124 uW clock. The estimate propagates the set input activity through every adder and comparator whatever the logic's state, so it moved by a third for a change of constants, and it stands above the stretch row. In lock the calibration's arithmetic does not switch, so the estimate overstates the logic's power there, but no activity from a simulation has been used to show it. The row is stretch, printed and gating nothing, and it is listed among the open items.

Run: `signoff sim` of the flow bench through a private configuration that includes signoff/bobriq.toml, on the uncommitted work tree before and after the fix. The first build is not committed, so no committed target reproduces the 1105 uW figure; `make flow` gives the fixed one.
