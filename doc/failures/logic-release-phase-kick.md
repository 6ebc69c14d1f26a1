# Pump kick at release moves vctrl far from the preset

Symptom: the loop model's test `loop.sim_coldstart_trace` took the lowest vctrl of a cold start as the 0.25 vdd count, and failed once the final preset moved to the predicted lock voltage. At N = 18 on `tests/cases/loop_round.char` the preset held 0.339 V (code 31) for 12 cycles, and vctrl fell to 0.029 V two cycles after the pump turned on, then settled at 0.340 V within about 14 cycles. On `tests/cases/model_tt.char` at N = 18 it went from 0.427 V (code 39) to 0.315 V and settled at 0.411 V.

Cause: the divider runs at N during the final preset, with a phase against the reference that nothing sets, so the first PFD comparison after release can see up to a reference period of error. The pump then drives its full current for that time. In the round test file the trim of 15 gives 313 uA on that file's pump table, which was written for the earlier pump (16.5 uA x (4 + trim)), so the kick there is about twice what the fixed pump would give.

Fix: none in the logic yet. The test now checks the presets as plateaus of the trace (at least 128 lines within 0.2 mV of 0.175 and of 0.525 V, and at least 3 within 0.01 mV of the code-31 voltage) and vctrl at lock within 1 mV. Lock still comes within 3 us at every ratio. Aligning the divider's first edge with the reference at release would keep the preset's voltage, and is left open.

Run: `build/model/bobriq-model coldstart tests/cases/loop_round.char --ratio 18 --trace FILE` and the same on `tests/cases/model_tt.char`, after `make model`; lines 570 to 600 of each trace show the preset and the kick.
