# Register writes lost just after reset release

Symptom: the first run of the held-codes case of the logic bench wrote BAND and TRIM with bit 7 on the first clk_ref edge after reset release. Both writes were lost, and the logic searched the band and computed the trim as usual.

Cause: rst_n is released through a two-flop synchroniser on clk_ref, so the registers stay in reset for the first two edges after release and ignore the bus.

Fix: none in the logic, since the synchronised release is required. A bus write takes effect from the third clk_ref edge after release, and the bench case now writes after four cycles. Cold start writes RATIO well after that (50 cycles at the latest).

Run: bobriq-model logic on the hand-written loop test characterisation, scratch build of the logic branch.
