# Logic larger than needed after the first synthesis

## 1. Symptom

The first Yosys run (tb/synth.sh) mapped bobriq_ctrl to 6,731 generic cells, with no latch. A first rework brought it to 5,384 generic cells, which the OpenROAD flow's synthesis maps to 5,553 cells (627 um2) with 316 flip-flops. The routed logic then cost 2,135 to 2,545 CPU-s in the flow bench (the failure note "CPU time of the logic's OpenROAD flow"), and its power estimate of 2,233 uW missed the 1,000 uW stretch row logic_power.

## 2. Cause

The trim rule was first a bank of fifteen comparators, each with its own constant multiplier (1,685 cells alone). After the first rework it found the trim bit by bit, but with an 11 by 6-bit multiplier. The moved-band slope formed k², sum² and d·k² with three multipliers and divided a 44-bit numerator in a restoring divider with 44-bit remainder and divisor registers. The sequencer multiplied by constants (819, 14 and 7) in single cycles, and the tap tally had a bit more than any window can fill.

## 3. Fix

The arithmetic now runs one bit a cycle in the cycles that calibration already spends.

- The trim is found over the same four cycles, with one adder. The product (2·trim + 7)·d of the bits kept so far is carried from cycle to cycle and compared with floor(1114·N/32), which gives the same code as the old test 1114·N ≥ 32·d·(2·trim + 7). The rule starts on an explicit pulse when the difference changes or RATIO is written, so it keeps no copy of its inputs.
- The moved-band difference round(4096·d·k²/(100·s²)) is taken as the quotient of 1024·d·k² by m = 25·s², rounded up when twice the residue reaches m. Every product is formed most significant bit first on one 27-bit residue kept below m, with a saturating quotient beside it. The old band's part (m, and 1024·d as quotient and residue of m) takes 37 cycles during the new band's settling and count. The 9-bit count k is then taken into a register, and two passes over it end 17 cycles after it has been read. The 128-cycle mid count 3.2·k is formed from that register as 3·273·k/256.
- The tap tally is ten bits, since a 128-cycle window at the 1.5 GHz for which clk_tap is timed reads at most 768. Acquisition and lock share one 13-bit counter, and the window timer is seven bits.

The scaling takes 18 cycles from the count to the new trim's start against 13 before, so a moved band turns the pump on 76 cycles after the move instead of 71, inside the logic bench's limit of 80. No other cycle count of the sequence changed. For the same counts the trims and bands are those of the old logic. tb/arith_tb.sv checks the trim at every difference from 0 to 2047 at N = 16 to 20, and the scaled difference, the mid count and the latency at 6,125 sets of counts (every combination of the limits and 6,000 random ones), against the old formulas, with 28,615 checks and no failure. The logic bench runs it, and its other cases gave the same bands, trims and lock times as before, except in the case of a band moved in step 3, which locked 5 cycles later (662 against 657 cycles after the write, 2.848 us from reset release). The model's cold start stays at 2.564 us, the slowest over N = 16 to 20, and at 2.54 us at N = 20. The slowest moved-band cold start of its scan went from 2.852 to 2.864 us at N = 18 and from 2.796 to 2.86 us at N = 20, still under 3 us.

The table below gives the generic cells of each module (Yosys synth of the module alone, flip-flops in brackets) before and after.

| Module                           | Before        | After         |
|----------------------------------|---------------|---------------|
| slope_scale                      | 2,849 (101)   | 1,151 (126)   |
| trim_calc                        | 486 (27)      | 271 (19)      |
| calib_seq, top and synchronisers | 1,890 (144)   | 1,477 (126)   |
| tap_counter                      | 51 (16)       | 47 (15)       |
| ctrl_regs                        | 65 (17)       | 65 (17)       |
| lock_detect                      | 43 (11)       | 43 (11)       |
| bobriq_ctrl, tb/synth.sh         | 5,384 (316)   | 3,054 (314)   |

The flow's synthesis maps the reworked logic to 3,490 cells (423.1 um2) with 314 flip-flops, against 5,553 cells (627 um2) and 316 flip-flops before. The power estimate of the routed logic is 591.2 uW, against 2,232.7 uW in the release run, so logic_power is met. Its flow bench run had no violation and at least 20 ps of setup and hold slack at both corners (the failure note "CPU time of the logic's OpenROAD flow", run 5).

The logic stays well above the 2,000 cells aimed at. The slope datapath needs three 27-bit additions a cycle to keep the residue below m, and a narrower form of the same exact quotient was not found.

Run: tb/synth.sh, `signoff sim signoff/bobriq.toml logic`, `signoff sim signoff/bobriq.toml flow` with FLOW_CORES=2, `make coldstart CORNER=tt N=20` and `bobriq-model coldstart tests/cases/model_tt.char` (all ratios) at commit 3824782, and the same synthesis and cold starts at commit a4b94ee for the figures before.
