# CPU time of the logic's OpenROAD flow

## 1. Symptom

The flow bench takes the calibration logic through the stock OpenROAD flow on ASAP7 and cost about 2,300 CPU-s with the settings of commit 48f7cce. The whole sign-off run must stay under 12,000 CPU-s and the other benches already take about 10,200, so the flow's share is about 500 CPU-s.

## 2. Cause

The table below splits the CPU time of that run by step. The figures are the user and system times in the step logs of the run at 30% utilisation and a placement density of 0.45 (flow/run.sh on 3 threads at commit 48f7cce).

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

## 4. Smaller logic

The logic was then reworked so that its arithmetic runs one bit a cycle (the failure note "Logic larger than needed after the first synthesis"), and the flow takes as many threads as the machine has cores instead of a fixed two. The table below gives the runs of the reworked logic in the order they were run. The flow bench runs are `signoff sim signoff/bobriq.toml flow` with FLOW_CORES set to the thread count, and their CPU time is the bench's own cpu_s, which includes its timing run. The flow/run.sh runs are timed from their step logs, and their slacks and power come from benches/flow_sta.tcl run on their results as the bench runs it.

| run | commit  | setting                                                    | threads | cells after synthesis | CPU (s) | global + detailed route (s) | violations after iteration 0 | setup slack (ns) | hold slack (ns) | power (uW) |
|-----|---------|------------------------------------------------------------|---------|-----------------------|---------|-----------------------------|------------------------------|------------------|-----------------|------------|
| 1   | c7bf610 | flow bench, settings of 48f7cce                            | 3       | 3,781                 | 1,967.2 | 207 + 1,214                 | 667                          | 0.0639           | 0.0199          | 869.6      |
| 2   | b0df09b | flow/run.sh, SKIP_REPORT_METRICS, cell padding 2 and 1     | 2       | n/a                   | 1,584 * | 107 + 1,062                 | 577                          | 0.0594           | 0.0280          | 1,045.0    |
| 3   | b0df09b | flow/run.sh, SKIP_REPORT_METRICS, cell padding 4 and 2     | 2       | n/a                   | 1,590 * | 117 + 1,067                 | 542                          | n/a              | n/a             | n/a        |
| 4   | eb5c722 | flow bench, SKIP_REPORT_METRICS                            | 2       | 3,555                 | 1,892.1 | n/a                         | 574                          | 0.1312           | 0.0270          | 5,778.8    |
| 5   | 3824782 | flow bench, SKIP_REPORT_METRICS                            | 2       | 3,490                 | 2,045.5 | 208 + 1,325                 | 580                          | 0.0667           | 0.0200          | 591.2      |

\* Sum of the step logs, without a timing run.

Every run ended with no violation. The cell padding of runs 2 and 3 (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT) left 542 to 577 violations after the first iteration against 667, and detailed routing cost the same, so padding was not kept. Leaving out the per-step metrics reports saved about 60 CPU-s over the steps before global routing and the final report. Detailed routing still takes about two thirds of the run. Its pin access takes about 150 s, and its first two iterations about 430 and 460 s, because the first leaves 540 to 670 violations on M2 and M3 and the second reroutes again. Every step spends 15 to 20 s reading the 20 liberty files and the database (the macro placement step, which does nothing else for this block, took 16.9 s in run 2), so the steps together cost about 250 s whatever the logic, an estimate.

The power figures come from the activity that the timing run propagates from the inputs and clocks, not from simulation. Run 2 read the moved-band count straight from the tap counter and gave 1,045.0 uW. Run 4 in addition left the slope datapath without reset, and the estimate of its combinational logic rose to 5.5 mW. Run 5 keeps the resets and takes the count into a register before the datapath reads it, and gives 591.2 uW.

## 5. Fix

The flow leaves out the per-step metrics reports (SKIP_REPORT_METRICS), which nothing in the bench reads, and runs with as many threads as the machine has cores. Run 5 is the logic as committed. Its slow corner has 66.7 ps of setup and 54.8 ps of hold slack and its fast corner 371.9 ps and 20.0 ps, and its power estimate of 591.2 uW meets logic_power. The flow bench took 2,045.5 CPU-s in run 5 against 2,135 to 2,545 before, while the machine carried a load of about 7. A third fewer cells did not lower the CPU time by more than the spread between runs, because detailed routing cost the same (1,325 s in run 5 against 1,214 s in run 1). The bench is still far above the 800 CPU-s aimed at and above the share of about 500 CPU-s that the sign-off budget leaves it, so the whole sign-off run stays over its budget, as the pending list says.

Run: `signoff sim signoff/bobriq.toml flow` at commits c7bf610, eb5c722 and 3824782 with FLOW_CORES as in the table, and flow/run.sh at commit b0df09b with SKIP_REPORT_METRICS and the padding settings of the table added to flow/config.mk, on two threads. Earlier tries: flow/run.sh with the settings of commits b7d8d21 to 1e855bc (tries 1 to 3) and signoff sim of the flow bench with the settings of try 2, each on two cores.

## 6. One thread under signoff

In the clean-clone CI run at commit f3769ae (`bash .ci/run`, whose `signoff run signoff/bobriq.toml` runs the flow bench and the flow fault), both flows ran every OpenROAD step with `-threads 1`. signoff sets OMP_NUM_THREADS=1 in each bench's environment, and GNU nproc obeys that variable, so flow/run.sh passed NUM_CORES=1 to the flow. The flow bench took 1,679.9 CPU-s and the flow fault 1,854.2 CPU-s on one thread, against 1,892 to 2,046 CPU-s for the runs above on two or three threads, and the CI run took 83 minutes of wall time, most of its last half hour in the flow fault's detailed routing. flow/run.sh now counts the cores with those two variables removed (commit c6c9f9f). `signoff sim signoff/bobriq.toml flow` at that commit, in a fresh clone on the 8-core machine with no other run, then ran every step with `-threads 8` and gave the same layout figures (0 violations, 0.0667 ns of setup and 0.0200 ns of hold slack, 591.2 uW) in 1,973.8 CPU-s and 12 minutes of wall time, so eight threads cost about 300 CPU-s more than one and save about half an hour of wall time on each flow.


## 7. Step overheads and repeated pin access

The logic of run 5 was taken through further tries, with the RTL unchanged except in try 3. Each try ran flow/run.sh on one thread, and its CPU time is the user and system time of the whole run as /usr/bin/time gives it, without the timing run. Slacks, power and antenna nets come from benches/flow_sta.tcl run on each try's results as the flow bench runs it, which took a further 15 to 28 CPU-s. The table below gives the tries, each with the settings that differ from commit ac82891. The route time is the CPU time of the global and detailed route steps, and every try ended with no routing violation and no antenna net.

| try | setting                                                                                                   | CPU (s) | global + detailed route (s) | violations after iteration 0 | setup slack (ns) | hold slack (ns) | power (uW) |
|-----|-----------------------------------------------------------------------------------------------------------|---------|-----------------------------|------------------------------|------------------|-----------------|------------|
| 0   | none                                                                                                      | 971.8   | 118 + 631                   | 580                          | 0.0667           | 0.0200          | 591.2      |
| 1   | ASAP7_USE_VT = RVT                                                                                        | 765.7   | 80 + 529                    | 552                          | 0.0461           | 0.0197          | 846.5      |
| 2   | SKIP_INCREMENTAL_REPAIR, GPL_TIMING_DRIVEN = 0, GPL_ROUTABILITY_DRIVEN = 0, SKIP_GATE_CLONING, SKIP_PIN_SWAP | 864.2   | 80 + 568                    | 449                          | 0.0276           | 0.0270          | 604.1      |
| 3   | RVT alone, no pin access in global routing, synchronous reset in the clk_ref datapath                     | 928.9   | 20 + 750                    | 528                          | n/a              | n/a             | n/a        |
| 4   | no pin access in global routing                                                                           | 872.5   | 17 + 596                    | 702                          | 0.0639           | 0.0201          | 591.7      |
| 5   | RVT alone, no pin access in global routing                                                                | 786.1   | 14 + 607                    | 523                          | 0.0377           | 0.0197          | 846.5      |
| 6   | try 5 with MAX_ROUTING_LAYER = M5                                                                         | 840.2   | 13 + 653                    | 647                          | 0.0478           | 0.0276          | 850.6      |
| 7   | try 5 with GPL_TIMING_DRIVEN = 0, GPL_ROUTABILITY_DRIVEN = 0                                              | 891.6   | 27 + 700                    | 639                          | 0.0003           | 0.0281          | 877.2      |
| 8   | try 5 with utilisation 45%, density 0.60                                                                  | 1,074.9 | 18 + 902                    | 655                          | 0.0463           | 0.0280          | 833.9      |

The machine carried other runs at the same time, so the same work cost more in later tries. Tries 0 and 3 ran side by side, as did tries 4 to 6 and tries 7 and 8, and runs of one group compare best. In try 0 the pin access of the global route step took 95 s and that of detailed routing 83 s, and detailed routing spent 228, 220, 65 and 11 s on its iterations 0 to 3. The first two iterations each reroute every net, so iteration 1 costs a full pass whatever iteration 0 leaves, and no try brought iteration 0 near zero violations.

The stock global route step runs the detailed router's pin access before it routes, and detailed routing, started from the saved database in its own process, does the whole pin access again. A hook before global routing (flow/global_route_pre.tcl) now makes that call do nothing, so the pin access is done once. Global routing then takes 13 to 20 s against 80 to 118 s, detailed routing is unchanged within the spread between runs, and try 4 keeps the slacks and power of try 0.

With RVT cells alone, every OpenROAD step reads 10 liberty files instead of 20, and the steps other than routing took about 5 s each against about 10 s. The clk_tap counter then needs the repair after global routing. In try 5 that repair left it at -5.1 ps against its 10 ps margin on the global route estimate, and the routed design has 37.7 ps of setup slack at the slow corner. Synthesis on the RVT libraries alone maps the logic to 3,561 cells against 3,490, and the power estimate rises from 591 to 847 uW, all of it in the combinational group (627 against 391 uW). Leakage stays under 1 uW in both, so the rise comes from the activity that the timing run propagates through a different netlist.

The settings of try 2 saved little CPU time and cost 39 ps of setup slack. In try 3 the clk_ref datapath reset synchronously, which removes the tie cell of every unused set or reset pin. Synthesis then took DFFHQx4 flip-flops and about 200 more cells for the reset, and detailed routing cost more, since its last four violations took a sixth iteration of 129 s. The change was not kept and its timing was not run. Try 6 stopped routing at M5, which uses almost no M6 or M7 wire, and left more violations for the later iterations. Try 7 placed without timing and routability, which saved 10 s of placement but left 0.3 ps of setup slack. Try 8 placed denser, and detailed routing spent 183 s on a sixth iteration for its last violation.

RVT cells alone were then tried in the flow bench (commit 27ebb3a), next to the one-thread run of try 5. The table below gives both.

| run                                | threads | CPU (s) | wall time (s) | setup slack (ns) | hold slack (ns) | power (uW) |
|------------------------------------|---------|---------|---------------|------------------|-----------------|------------|
| try 5, flow/run.sh and timing run  | 1       | 803.1 * | 786           | 0.0377           | 0.0197          | 846.5      |
| flow bench                         | 2       | 814.8   | 516           | 0.0377           | 0.0197          | 846.5      |

\* The run's 786.1 CPU-s and its timing run's 17.0 CPU-s.

Both gave the same layout, with 0 violations after routing and no antenna net, so the thread count does not change the result. The planted fault tests/faults/flow_slow_corner_libraries.patch, applied to commit 27ebb3a, still made flow_setup fail, with -0.1009 ns of setup slack, 0 violations, 0.0200 ns of hold slack and 856.5 uW, for 1,093.8 CPU-s on two threads. Its last violation took a sixth iteration of 164 s.

RVT alone saved about 90 CPU-s against try 4 but raised the power estimate by 43 % and took 26 ps of setup slack, so it was not kept. The flow keeps LVT cells beside RVT and leaves the pin access to detailed routing (try 4).

The detailed router's idle OpenMP threads spin by default, which is most of the extra CPU time of more threads. Two runs of flow/run.sh with the settings of try 4 on four threads, one after the other on the same machine, gave the same layout (0 violations, 10,369 um of wire, 30,365 vias). With the default wait policy the run took 653.2 CPU-s and 325 s of wall time, and with OMP_WAIT_POLICY=PASSIVE 584.2 CPU-s and 293 s, of which detailed routing took 439 and 394 CPU-s. flow/run.sh therefore sets that policy, and the flow keeps taking as many threads as the machine has cores.

Run: `signoff sim signoff/bobriq.toml flow` at commit 27ebb3a with FLOW_CORES=2, with and without the fault patch, flow/run.sh at commit ac82891 with the settings of the table added to flow/config.mk (tries 6 to 8 to the flow/config.mk of commit 27ebb3a, try 3 also with the clk_ref flops of calib_seq, ctrl_regs, slope_scale, trim_calc and lock_detect reset synchronously), each on one thread, and flow/run.sh with FLOW_CORES=4 at the settings of try 4 with and without OMP_WAIT_POLICY=PASSIVE.

The flow bench with these settings (commit d369e67, eight threads, a machine carrying about two other runs) took 607.6 CPU-s and gave 0 violations, 0.0639 ns of setup and 0.0201 ns of hold slack and 591.7 uW. The flow fault applied to the same commit gave -0.0685 ns of setup slack, so flow_setup still fails, with 0 violations, 0.0197 ns of hold slack and 600 uW, for 686.4 CPU-s. Both were `signoff sim signoff/bobriq.toml flow`, the fault on a copy of the commit with tests/faults/flow_slow_corner_libraries.patch applied.
