# Ring, divider and model benches over their CPU share

## 1. Symptom

The clean-clone CI run that took 15,360 CPU-s without three of the four faults spent 820, 1015 and 974 CPU-s on the ring bench at tt, ss and ff, 276, 287 and 273 on the divider bench and 482, 451 and 651 on the model bench, against aims of about 650, 200 and 400 a corner. The fault pump_unit_double reruns the whole model bench at every corner, and the fault divider_bits_reversed took about 270 CPU-s a corner to give its margin of 0.

## 2. Cause

The split below was taken from runs of `signoff sim signoff/bobriq.toml BENCH --corner tt` at commit a4b94ee, from the Newton iterations and accepted time points in the ngspice logs of each part. The iteration count follows the CPU time of decks of the same size and does not depend on the machine's load.

| Bench | Part | Runs | Iterations | Share |
|---|---|---|---|---|
| ring | tuning map | 48 | 160,570 | 46 % |
| ring | flatness points | 30 | 87,133 | 25 % |
| ring | I/Q seeds | 30 | 68,228 | 20 % |
| ring | start cases | 4 | 27,799 | 8 % |
| ring | load on vctrl | 1 | 4,116 | 1 % |
| divider | divider runs | 10 | 119,826 | 92 % |
| divider | ring points for f_req | 4 | 10,581 | 8 % |
| model | ring points | 27 | 78,958 | 38 % |
| model | ring noise transients | 2 | 38,870 | 19 % |
| model | PFD and pump charge | 1 | 24,752 | 12 % |
| model | ring noise states | 1 | 20,350 | 10 % |
| model | pump DC sweeps | 1 | 17,920 | 9 % |
| model | divider delays | 1 | 11,048 | 5 % |
| model | varactor runs | 3 | 9,839 | 5 % |
| model | PFD path delays | 1 | 4,841 | 2 % |

The model bench spends another 26 CPU-s at tt in bobriq-model (sweep and cold start), which has no log split.

Most of the cost was record that no measurement reads. A ring point ran 100 ps plus 7.5 typical periods, but its count reads the first six rising edges, and the sixth came at about three quarters of the window. A latched start ran 12 typical periods past its settling time for six edges. The varactor runs ran five periods past the last p0 edge that they read, and the PFD delay run ran 5 ns for edges at 1 ns. The direct iteration of every ring deck's operating point failed before gmin stepping converged, at tt, ss and ff alike.

The divider bench bisected between f_req and 4 times f_req on ratio 19 in six probes, then ran the other four ratios, ten runs of about 3,600 time points. A failed ratio does not stop the run, so a probe above the divider's limit cost as much as one below it. With the bits reversed, ratio 19 divides by 28 at every frequency, and the search ran 13 runs through three rounds before it gave 0.

## 3. Fix

No circuit, stimulus, step or measurement was changed. Each transient now ends where its measurement ends.

- A `.meas` on the last edge that a run reads, with `.options autostop`, stops the ring table points at the sixth rising edge of clk_i, the latched starts at the sixth edge after their settling time, the varactor runs at the fourth p0 edge after the ramp and the PFD delay run once both buffered clocks have risen. The window of a ring point was raised to 12 typical periods, since it now only bounds a slow ring. ngspice takes the same steps up to the stop whatever the window, so the records match the old ones sample for sample, which a ring point at band 4 and 0.35 V at tt showed with windows of 1.8 and 4.0 ns.
- With a `.meas` line, batch ngspice runs the analysis once more after the control section, which doubled the cost of the first trial, so every such deck ends its control section with quit.
- With uic, ngspice 45 fulfils the stop measure at 0 s and ends the run there, so the start case from a supply ramp keeps its whole window.
- A stop measure that fails means a record short of edges, which the edge count already reports, so the benches leave it out of the log check.
- The ring decks solve their operating point with noopiter. The frequencies of a ring table sweep over bands 0, 9 and 15 at both window ends were the same to the fourth decimal, and its iterations fell by 3 %.
- A divider run stops at the fourth output edge. Two whole periods at N of 16 to 20 end past the window's end of 2N + 20.5 cycles, so a fourth edge inside it means that a period was short, and the verdict is already fixed.
- The divider search walks from a starting point on the points of the old bisection, in doubling steps, and bisects the bracket that it finds. If a divider that divides at one frequency divides below it as well, this gives the same point as the old search. The starting points are each corner's margin when the search was written, so an unchanged divider needs two probes and the four other ratios. A ratio that fails at 0.5 times f_req, the lowest point that the search reaches, fails at every probe, so the margin is 0 at once.

## 4. Results

The table below gives the CPU time of each bench (cpu_s) before and after, from `signoff sim signoff/bobriq.toml BENCH --corner C` on the schematic. The same work took up to a third more CPU time when the machine was loaded by other runs, so the iteration counts are given as well.

| Bench | Corner | Before (s) | Commit | After (s) | Commit | Iterations before | Iterations after |
|---|---|---|---|---|---|---|---|

Every figure of the rows came out unchanged. The divider fault was run by applying tests/faults/divider_bits_reversed.patch with `patch -p1` to a copy of the project and running `signoff sim signoff/bobriq.toml divider --corner C` there.
