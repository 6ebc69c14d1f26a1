# Run 2 lock measure failed at ss

In the first whole sign-off run with the two-run loop bench, the loop bench stopped at ss with "window of 10 reference cycles (40 ns) is longer than the record (39.0004 ns)". Run 2 writes its cycles in lock up to a mark just before the reference step, and the mark was the first divider edge plus 39 ns, cut to whole nanoseconds. At ss the transistor divider's first edge came within the first nanosecond, so the record was 39 ns long, and its first reference edge had no half period of record before it.

Run 2 now holds eleven cycles in lock and the measure takes the last ten before the step, and nine cycles follow the step, so the run is still twenty reference cycles. The mark is the whole nanoseconds of the first edge plus 44 ns, which leaves at least 3 ns of record after the tenth edge.

Once the record was long enough, run 2 at ss measured a static phase error of 774 ps and one miscounted period. Its first divider period held 12 ring cycles, not 20, because the 2/3 cells started from the state that the operating point gives, since their initial state had moved out of div23.sp. The reference is aligned to the first divider edge, so the short period put the loop 836 ps out before its cycles in lock. The loop deck now sets the cells' initial state, as the divider bench's deck does.

Run: the first whole sign-off run with the two-run loop bench, then runs of the loop bench at ss whose commands were not recorded. The loop bench at ss (`make loop CORNER=ss N=20`) runs with both fixes. No committed bench runs run 2 with the old mark or without the cells' initial state, so none reproduces the failures.
