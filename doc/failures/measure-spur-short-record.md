# Spur test clock ended one pulse early

The first run of the `spur_clean_square` and `spur_square_jitter` cases failed. The clean 5 GHz square read a reference spur far above -100 dBc, and the clock with a 0.5 ps edge shift read -37.2 dBc against the expected -42.1 dBc.

The test generator stopped one clock cycle before the end of the record, so the spur window held 159 pulses and one gap. The gap is not periodic in the window and spreads energy into every bin, including the reference sidebands.

The generator now places edges up to the end of the record, and both cases pass (-42.11 dBc against J1/J0 = -42.10 dBc). Note that the same hazard applies to a bench: the spur window must lie entirely in steady operation, with no start-up transient or missing pulse inside the last M reference periods.

Run: the measurement tool's tests (`make check`), cases spur_clean_square and spur_square_jitter, which passed with the fixed generator at commit e154502 (94 of 94 tests). No committed test holds the old generator, so none reproduces the failure.
