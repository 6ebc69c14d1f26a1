# Logic larger than needed after the first synthesis

Symptom: the first Yosys run (tb/synth.sh) mapped bobriq_ctrl to 6,731 generic cells, with no latch.

Cause: the trim rule was a bank of fifteen comparators, each with its own constant multiplier (1,685 cells alone), and the divider of the moved-band slope shifted its divisor by a variable amount every cycle.

Fix: the trim is found bit by bit in four cycles with one multiplier, and the divisor is shifted one place a cycle in its own register. The logic now maps to 5,384 cells, still with no latch and no warning. The two multipliers that form the moved-band ratio remain and hold most of the rest.

Run: tb/synth.sh on the logic branch.
