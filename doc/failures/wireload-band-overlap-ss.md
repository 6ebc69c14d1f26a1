# Band overlap falls under 25% at ss with doubled wire loads

Symptom: make wireload CORNER=ss at commit d5e2166 (schematic, cwire 0.3 fF on every local net) gave an overlap_min_pct of 24.76% against at least 25. The same bench at 0.15 fF gives 39.27%. The overlaps of adjacent bands at 0.3 fF alternate with the code, and the worst pairs sit at the carries: bands 7 and 8 overlap by 24.8%, 11 and 12 by 33.6% and 3 and 4 by 36.6%, while every pair that flips bit 0 alone overlaps by 49 to 60%. At 0.15 fF the pairs lie between 39.3% (bands 7 and 8) and 51.6%.

Cause: each bank branch carries the same wire capacitor on its switch node (s0 to s3 of every ring node), whatever its weight. With the switch off, that capacitor and the switch's drain sit in series with the branch's capacitor and take a larger share of a small one, so the low bits step less than binary. The bank's capacitors (2.2, 4.3, 8.45 and 16.8 fF) sit 1 to 10% above binary to make up for the off-state share at 0.15 fF (failure note "Band steps grew with the bit weight"). At 0.3 fF that correction falls short, and the step from band 7 to band 8, where bits 0 to 2 turn off and bit 3 turns on, grows against the tuning range.

Fix: the ring's scaling by four (failure note "I/Q spacing misses 3 deg at ss on the first-stage buffers") gives every bank branch four times its capacitance and switch against the same wire, so the wire's share falls by four. `make wireload CORNER=ss JOBS=2` at commit 78d839a gave an overlap_min_pct of 40.38% at 0.3 fF against 37.65% at 0.15 fF in the clean-clone CI run at commit 105f552, so the row is met with doubled wire. A bank of repeated unit branches, which would carry wire in proportion to the weight, was not built.

Run: make wireload CORNER=ss at commit d5e2166 (the miss) and at commit 78d839a (after the scaling), the ring bench's tuning table in its command.log, with the pair overlaps computed from the table as the bench computes its minimum.
