# Run 1 at tt no longer settled in 100 cycles

The first whole sign-off run after the ring's varactors were reworked missed lock_tt, a row that had been met: run 1 at tt ended at 3.72 ps peak to peak over its last ten cycles against 2.0 ps. The bench's band search at mid window now lands on band 3, whose lock voltage is 0.320 V, so the ring starts about 93 MHz fast at the 0.35 V preset (the reworked curve is steeper, 3.1 GHz/V, and the bands fall differently). As in the failure note "Transistor loop settles slower than its behavioural fit", C2 then has to move by about 30 mV through the slow mode near the filter zero. The error overshot to -423 ps at cycle 11 and was -25.9 ps at cycle 100, still falling by about 0.4 ps a cycle toward the loop's static offset of about -23 ps.

Run 1 was then lengthened to 130 reference cycles. The settling of run 1 cost about 8 CPU-s a cycle in a whole sign-off run, so this added about 240 CPU-s at each corner.

At ss the same search lands on band 1, whose lock voltage is 0.465 V, and the ring starts about 320 MHz slow. Run 1 there was still at +88 ps after 100 cycles, so the lock row at ss stays open.

Run: the whole sign-off run after the rework. Run 1 now starts from the filter preset at the predicted lock voltage and runs until its last two ten-cycle means agree, with LOOP_SETTLE_CYCLES as its most cycles, so no committed target repeats the failing run from mid window.
