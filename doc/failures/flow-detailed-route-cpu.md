# CPU time of the logic's detailed routing

The flow bench cost 2,135 CPU-s in its run by signoff sim at commit 48f7cce, with the flow on two threads, while the budget of the whole sign-off run (12,000 CPU-s) has 300 to 1,800 CPU-s left beside the other benches. In the first run the detailed router alone took 1,520 CPU-s, of which 180 s went to pin access and 1,270 s to its first three iterations, which brought 1,010 violations to none on about 6,100 placed instances (fill cells excluded) at 40% utilisation. Global routing, whose pin access costs another 180 s, took 250 CPU-s, and synthesis 70 CPU-s.

The second run lowered the utilisation to 30% and the placement density from 0.60 to 0.45, and kept back half of each routing layer's tracks in global routing instead of a quarter. The first iteration still met 952 violations, and detailed routing again took 22 CPU-minutes. The cost is therefore not mended. It follows from the size of the logic, whose two multipliers hold a large share of its cells, and from the ASAP7 rules on M1 to M3, where nearly every route lies. Fewer threads cost less CPU: the detailed router took 22 CPU-minutes on three threads, 18.3 on two and 17.6 on one, and the whole bench 2,135 CPU-s on two threads and 1,927 on one, in the clean and the fault run. The flow runs on two threads, the cores of the CI machine. The flow fault runs in the release run alone for the same reason.
