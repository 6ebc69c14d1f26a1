# CPU time of the logic's OpenROAD flow

## 1. Symptom

The flow bench takes the calibration logic through the stock OpenROAD flow on ASAP7 and cost about 2,300 CPU-s with the settings of commit 48f7cce. The whole sign-off run must stay under 12,000 CPU-s and the other benches already take about 10,200, so the flow's share is about 500 CPU-s.

## 2. Cause

The table below splits the CPU time of that run by step. The figures are the user and system times in the step logs of the run at 30% utilisation and a placement density of 0.45 (build/flow in the flow work tree, 3 threads).

| step            | CPU (s) |
|-----------------|---------|
| synthesis       | 86      |
| floorplan       | 56      |
| placement       | 160     |
| clock tree      | 53      |
| global route    | 255     |
| detailed route  | 1,522   |
| fill and report | 102     |
| total           | 2,234   |

Detailed routing spent 164 s on pin access and 547, 648, 109 and 16 s on its iterations 0 to 3. The line "cpu time = 00:22:02" near the end of the route log is the router's own total for these iterations (1,320 s), printed once when detailed routing completes, so it is not a further cost. The step's 1,522 s are the pin access, this total and about 40 s of loading and writing the design.

The logic is larger than the 2,000 cells assumed for the flow. Synthesis gives 5,553 cells (627 um2), of which 1,306 are INVx1 and 316 are DFFASRHQNx1 flip-flops, each of which needs a tie cell of its own on its unused set or reset pin, and about 6,100 instances are placed before fill. The router makes 17,224 M1 to M2 vias for the pins alone. Iteration 0 leaves 870 to 1,010 violations in every run (end-of-line keep-out and rechecks on M2, spacing and shorts on M1 at the pins), so iteration 1 again reroutes every net, and the first two iterations each cost a full routing pass. The global router runs a pin access of its own (about 175 s), which detailed routing repeats. Every OpenROAD step also reads 20 liberty files (RVT and LVT at the slow and fast corners) and the database before it starts, which takes about 11 s (the macro placement step, which does nothing else for this block, took 11.4 s). Over 16 steps this is about 175 s, an estimate.

## 3. Tries

Each try ran flow/run.sh on two cores, and its CPU time is the user and system time of the whole run. Violations and slacks were read as the flow bench reads them, from the router's DRC count and from flow_sta.tcl on the routed design with its SPEF, at the slow and fast corners. The table below gives the tries in the order they were run, each with the settings that differ from the original run.

| try      | setting                                                              | CPU (s) | global + detailed route (s) | violations | setup slack (ns) | hold slack (ns) |
|----------|----------------------------------------------------------------------|---------|-----------------------------|------------|------------------|-----------------|
| original | utilisation 30%, density 0.45, top layer M7                          | 2,234 * | 255 + 1,522                 | 0          | 0.0628           | 0.0276          |
| 1        | utilisation 50%, density 0.60                                        | 2,234   | 273 + 1,440                 | 0          | 0.0510           | 0.0198          |
| 2        | utilisation 65%, density 0.75, top layer M5, SKIP_REPORT_METRICS = 1 | 2,052   | 223 + 1,423                 | 0          | 0.0504           | 0.0259          |
| 3        | try 2 with ABC_AREA = 1                                              | stopped | n/a                         | n/a        | n/a              | n/a             |
| bench    | settings of try 2, run by the flow bench                             | 2,469 † | 289 + 1,641                 | 0          | 0.0504           | 0.0259          |

\* Sum of the step logs, as no whole-run time was taken of that run.

† The bench's own cpu_s figure, which includes its timing run.

Try 3 was stopped in the floorplan step. Its synthesis gave 5,589 cells (613 um2) against 5,553, so area-driven mapping does not make the netlist smaller in instances. A denser floorplan shortened the routing passes but left more violations for the later iterations, and detailed routing moved by less than 10% from 30% to 65% utilisation. The CPU time of the same work also varies between runs on the shared machine. The bench run of the try 2 settings routed the same layout as try 2, with the same 1,008 violations after iteration 0 and the same slacks, but took 417 CPU-s more. Its pin access took 274 s against 207 s, and iteration 0 took 504 s against 390 s. Leaving out the stock timing and clock-skew reports of every step (SKIP_REPORT_METRICS) is the one clear saving, 60 to 100 CPU-s over the steps before global routing, and nothing in the bench reads those reports.

## 4. Fix

The settings of try 2 are kept: utilisation 65%, placement density 0.75, routing up to M5 and no per-step metrics reports. M6 and M7 carried under 0.5% of the global routes at 30% utilisation. Clocks, derates, hold margin and the SDC are unchanged, and the routed layout has no DRC, routing or antenna violations and positive setup and hold slack at both corners.

With these settings the flow cost 2,052 CPU-s in try 2 and 2,469 CPU-s in the bench run, four to five times its share, and no stock setting was found that brings it near 500 CPU-s. Apart from the metrics reports, the gain of the new floorplan lies within the spread between runs. The cost follows from the instance count, which only fewer cells from the RTL or running the flow less often than every sign-off run can reduce.
