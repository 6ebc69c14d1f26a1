# Moved band taken without a margin on its reach

Symptom: in the loop model's forced band move (bobriq-model coldstart on the loop test characterisation tests/cases/loop_round.char, N = 18), the logic kept the moved band from its 40-cycle count, and the loop locked at 0.132 V, below the 0.15 V window edge. A later version of the logic, which took every moved band as final, would have done the same.

Cause: the two-point line was compared with the target with no allowance for count error. The mid count carried to 128 cycles (3.2 times a 40-cycle count) can be off by 3 counts, which was enough to call a target reachable that lay between two bands.

Fix: both reach tests of the two-point line, before and after the move, now need a margin of 45 in the scaled comparison, one count of the 40-cycle count. A moved band whose line still misses fails the calibration, as a target outside every band. The forced band move of the model then locks inside the window (2.85 us, none outside), and the logic bench passes on the same characterisation.

Run: `build/model/bobriq-model coldstart tests/cases/loop_round.char --ratio 18` and `build/model/bobriq-model logic tests/cases/loop_round.char` after `make model`, on the logic as fixed. At commit 5ae6c36 the first gave one band move (kvco_scale 0.5, ring_scale 0.925) that locked inside the window, with coldstart_band_move_us = 2.852, and the second passed its 20 cases. No committed build holds the logic without the margin, so no committed target reproduces the miss.
