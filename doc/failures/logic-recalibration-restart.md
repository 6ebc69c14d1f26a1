# RATIO recalibration counted as a restart by the model

Symptom: in the first run of the case that writes RATIO in lock with the new target outside the band's middle half, the model's restart count rose by one, and the check that the write is not a restart failed.

Cause: the model counts a restart as a fall of lock followed by a preset, as seen on the outputs. A recalibration after a RATIO write looks exactly the same there. The logic's own restart count cannot be read over the bus.

Fix: the case now expects the one restart that the outputs show and checks the logic's count by its effect. Three losses of lock follow the write, and each must relock. Had the write been counted, the third loss would have ended in calibration failed.

Run: `build/model/bobriq-model logic tests/cases/loop_round.char` after `make model`, whose case ratio_write_in_lock_outside_span now passes (commit 5ae6c36). No committed build holds the first version of the check, so no committed target reproduces the failure.
