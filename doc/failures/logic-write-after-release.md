# Register writes lost just after reset release

Symptom: the first run of the held-codes case of the logic bench wrote BAND and TRIM with bit 7 on the first clk_ref edges after reset release. Both writes were lost, and the logic searched the band and computed the trim as usual. The loop model's own tests, which hold BAND and TRIM the same way, failed for the same reason.

Cause: the logic passed rst_n through a further two-flop synchroniser on clk_ref, so its registers stayed in reset for two edges after release and ignored the bus.

Fix: rst_n is defined to leave reset on a clk_ref edge, so the reference domain now uses it as it is and takes writes from the first edge. The clk_tap and clk_div domains keep their own synchronised release. The held-codes case writes on the first edges after release and passes.

Run: `build/model/bobriq-model logic tests/cases/loop_round.char` after `make model`, whose case band_and_trim_held now passes (commit 5ae6c36), and `make check`. No committed build holds the logic with the extra synchroniser, so no committed target reproduces the failure.
