# Moved band accepted just short of the target

In the loop model's forced band move (bobriq-model coldstart on tests/cases/loop_round.char, N = 18, plant kvco_scale 0.35 and ring_scale 0.925), the two-point line of band 7 missed 4.5 GHz, the band moved to 6, and the logic accepted band 6 from its 40-cycle count at mid. The loop then locked at vctrl = 0.132 V, 18 mV below the 0.15 V window edge, because band 6 only reaches 4.512 GHz at the window bottom under that plant. Estimated from the plant's curve, the 40-cycle count at mid, scaled by 3.2, reads about 294 against a true 296, and the scaled two-point difference rounds to 13 against a true 12.7, so the check compares an offset of 84 with a reach of 104 and passes, where the true figures are 112 and 102. The move is only reachable with the slope cut to 0.35 of its characterised value, since a band of the planned overlap reaches half-way to its neighbours. The logic now holds both reach tests of the two-point line to a margin of one count and fails a moved band that still misses. With that logic the same scan (bobriq-model coldstart on tests/cases/loop_round.char) finds one band move, which locks inside the window, and no run locked outside it. The model still counts any run that locks outside the window apart and leaves it out of coldstart_band_move_us.

Run: `build/model/bobriq-model coldstart tests/cases/loop_round.char --ratio 18` after `make model`. At commit 5ae6c36 it found one band move, at kvco_scale 0.5 and ring_scale 0.925, which locked inside the window (coldstart_band_move_us = 2.852, none outside). No committed build holds the logic without the margin, so no committed target reproduces the failing move.
