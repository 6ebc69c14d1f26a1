# Lock held while the phase error grew past a quarter period

Symptom: in the first run of the stuck-ring case (ring stuck 0.5 % fast after lock) the bench counted 45 cycles in which lock was still high more than eight cycles after the phase error passed 1 ns, a quarter of the reference period.

Cause: the check, not the logic. The halved feedback clock is sampled on the falling clk_ref edge, so a repeat can only appear once the feedback edge has moved half a reference period. At 20 ps a cycle the error takes 50 cycles to grow from 1 ns to 2 ns, and lock stays high over that stretch by design. It fell within a few cycles of the half-period point every time.

Fix: the bench now calls a slip a phase error beyond half a reference period, and lock must be low within eight cycles of every slip. The stuck-ring case passes with this rule, with 262 slip cycles and none with lock high after them.

Run: `build/model/bobriq-model logic tests/cases/loop_round.char` after `make model`, whose case ring_stuck_half_percent_fast now passes with 262 slip cycles and none with lock high after them (commit 5ae6c36). No committed build holds the first version of the check, so no committed target reproduces the failure.
