# Run 2 lock measure failed at ss

In the first whole sign-off run with the two-run loop bench, the loop bench stopped at ss with "window of 10 reference cycles (40 ns) is longer than the record (39.0004 ns)". Run 2 writes its cycles in lock up to a mark just before the reference step, and the mark was the first divider edge plus 39 ns, cut to whole nanoseconds. At ss the transistor divider's first edge came within the first nanosecond, so the record was 39 ns long, and its first reference edge had no half period of record before it.

Run 2 now holds eleven cycles in lock and the measure takes the last ten before the step, and nine cycles follow the step, so the run is still twenty reference cycles. The mark is the whole nanoseconds of the first edge plus 44 ns, which leaves at least 3 ns of record after the tenth edge.
