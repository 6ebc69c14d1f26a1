# Transistor loop settles slower than its behavioural fit

The whole transistor loop at tt settled from 200 ps of phase error about twice as slowly as a behavioural loop fitted to it. The cause is a start-frequency error. At the preset vctrl of 0.35 V the ring inside the loop runs at 5.026 GHz, 26 MHz above the 5.0 GHz target, so DIV gains about 21 ps on the reference every cycle until C2 has moved from 0.350 V to the lock voltage of 0.342 V. C2 moves at the loop's slow mode near the 1.4 MHz zero, and that tail sets the settling time. A fit whose ring sits exactly on the target at the preset voltage leaves only the 200 ps step, which the loop removes in about ten cycles.

A second fault made the fits disagree with the transistors. The ring decks of the ring bench leave out the top's wire loads on the ring nodes and run with xmu=0.4, while the loop decks use the default of 0.5. With a 4 ps step such a deck gave 5.121 GHz at 0.35 V in band 4 at tt, against 5.026 GHz from a deck with the wire loads and the loop's options, so a fit from it puts the lock voltage 25 mV low (0.318 against 0.342 V) and the start-frequency error at 120 MHz. A pair of decks at 0.3415 V, not committed, split the 1.9 % into 0.8 % from the wire loads and 1.0 % from xmu. The loop bench now fits its ring from decks with the wire loads and the loop's options, and a calibration run of the whole loop with the pump off moved that fit by only 0.09 MHz at tt.

## 1. Comparison

The table below compares the transistor run with fitted runs from the identical start (band 4, trim 2, C1, C2 and vctrl at 0.35 V, DIV 201.4 ps early at the PFD). The transistor run is the first loop bench's lock run at tt, cut at 160 ns. The fitted runs are transistor refbuf, PFD, pump, filter and bias around the fitted ring and divider of the loop bench. "Fitted" is the loop bench's fit at tt, and "no start error" is the same fit moved by 26 MHz so that it gives 5.0 GHz at 0.35 V. Errors are DIV minus REF at the PFD inputs.

| Cycle | Transistor (ps) | Fitted (ps) | No start error (ps) | C2, transistor (V) | C2, fitted (V) | C2, no start error (V) |
|---|---|---|---|---|---|---|
| 2 | -197.7 | -205.0 | -184.0 | 0.3496 | 0.3497 | 0.3497 |
| 5 | -154.4 | -162.7 | -94.9 | 0.3483 | 0.3484 | 0.3486 |
| 10 | -101.2 | -101.1 | -11.6 | 0.3468 | 0.3467 | 0.3479 |
| 16 | -73.4 | -69.6 | 8.4 | 0.3456 | 0.3456 | 0.3481 |
| 26 | -50.9 | -47.5 | 3.1 | 0.3443 | 0.3444 | 0.3487 |
| 36 | -39.2 | -35.5 | -2.5 | 0.3435 | 0.3436 | 0.3492 |

The fitted run follows the transistor run within 9 ps and 0.1 mV on C2 over the 36 cycles. Without the start error, the error is inside 10 ps after ten cycles and C2 returns to 0.35 V. Both loops settle to a static offset of about -15 ps.

## 2. Other candidates

The pump current and the ring's load on vctrl are in both runs, since the pump and filter are transistors in both and the fitted ring loads vctrl with the 52 fF measured on the ring. In the transistor run vctrl also dips by about 25 mV when the ring starts, as the varactors take charge, and recovers through R3 in about 2 ns. This delays DIV by a few picoseconds in the first cycles and explains the 5 to 9 ps by which the transistor run leads the fitted run there, but it does not change the settling.

## 3. Runs

Transistor: loop.sh of the first loop (LOOP_TSTOP=160n) at tt, 1336 CPU-s. Fitted: copies of the loop bench's fitted_settle deck at tt with the reference moved to the transistor run's start error, 161 ns each, 214 and 212 CPU-s, which were not committed.

The first loop and its ring are no longer in the design, so no committed target reproduces the table. The whole transistor loop from 200 ps of error now runs as `make loop CORNER=tt N=20 FULL=1` (LOOP_TSTOP sets its length), on the present ring, and the loop bench's loop_correction row ties its fitted ring to the transistors.
