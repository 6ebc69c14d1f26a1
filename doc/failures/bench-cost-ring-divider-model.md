# Ring, divider and model benches over their CPU share

## 1. Symptom

The clean-clone CI run that took 15,360 CPU-s without three of the four faults spent 820, 1015 and 974 CPU-s on the ring bench at tt, ss and ff, 276, 287 and 273 on the divider bench and 482, 451 and 651 on the model bench, against aims of about 650, 200 and 400 a corner. The fault pump_unit_double reruns the whole model bench at every corner, and the fault divider_bits_reversed took about 270 CPU-s a corner to give its margin of 0.

## 2. Cause

The split below comes from the ngspice logs of `signoff sim signoff/bobriq.toml BENCH --corner tt` at commit a4b94ee, as Newton iterations for each part. An iteration of a ring deck costs about 2 ms of CPU, and the count does not depend on the machine's load.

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
| model | ring noise transients | 2 | 38,870 | 18 % |
| model | PFD and pump charge | 1 | 24,752 | 12 % |
| model | ring noise states | 1 | 20,350 | 10 % |
| model | pump DC sweeps | 1 | 17,920 | 9 % |
| model | divider delays | 1 | 11,048 | 5 % |
| model | varactor runs | 3 | 9,839 | 5 % |
| model | PFD path delays | 1 | 4,841 | 2 % |
| model | edge, pump and filter noise | 5 | 3,698 | 2 % |

bobriq-model adds about 26 CPU-s at tt for its sweep and cold start.

Much of the cost was record that no measurement reads. A ring point ran 100 ps and 7.5 typical periods, but its count reads the first six rising edges, and the sixth came at about three quarters of the window. A latched start ran 12 typical periods past its settling time for six edges. The varactor runs went on for five periods after the last p0 edge that they read, and the PFD delay run lasted 5 ns for edges at 1 ns.

The divider bench bisected between f_req and 4 times f_req on ratio 19 in six probes and then ran the other four ratios, ten runs of about 3,600 time points each. A run above the divider's limit cost as much as one below it. With the bits reversed, ratio 19 divides by 28 at every frequency, and the search went through 13 runs in three rounds before it gave 0.

## 3. Fix

No circuit, stimulus, maximum step or measurement was changed.

- A `.meas` on the last edge that a run reads, with `.options autostop`, stops the ring table points at the sixth rising edge of clk_i, the latched starts at the sixth edge after their settling time, the varactor runs at the fourth p0 edge after the ramp and the PFD delay run once both buffered clocks have risen. ngspice takes the same steps up to the stop whatever the window, so the records are the old ones cut short, sample for sample. A ring point at band 4 and 0.35 V at tt gave the same file with windows of 1.8 and 4.0 ns. The window of a ring point was raised to 12 typical periods, since it now only bounds a slow ring.
- With a `.meas` line, batch ngspice runs the analysis once more after the control section, which made a trial deck run twice, so every such deck ends its control section with quit.
- With uic, ngspice 45 fulfils the stop measure at 0 s and ends the run there, so the start case from a supply ramp keeps its whole window.
- A stop measure that fails means a record short of edges, which the edge count already reports, so the benches leave that message out of the log check.
- A divider run stops at its fourth output edge. If its first three periods are all right, the run is repeated over its whole window, so that every period of the old record is still checked. Three right periods fit in the window of 2N + 20.5 input cycles only if the first output edge comes within 4.5 cycles, and the set state puts it about 14 cycles in, so a passing run never pays for the repeat.
- The divider search walks from a starting point over the points of the old bisection, in doubling steps, and then bisects the bracket that it finds. Since a divider that divides at one frequency divides below it as well, this reaches the same point as the old search. The starting points are each corner's margin when the search was written, so an unchanged divider needs two probes and the four other ratios. A ratio that fails at 0.5 times f_req, the lowest point that the search reaches, fails at every probe, so the margin is 0 at once.

Solving the ring decks' operating points by gmin stepping from the start (noopiter) was tried and dropped. It cut the ring points' iterations by 3 to 5 % and left their frequencies unchanged, but it moved the varactor load at 0.525 V at tt by 0.05 % (a difference of large charges), and with it the model's bw3db_min_mhz from 8.87567 to 8.87563 MHz. At ff it moved the ring bench's supply current from 1238.3 to 1235.2 µA and its nominal I/Q error from 0.1489 to 0.1473 deg, so the operating point that it found was not the same one.

## 4. Results

The table below gives the CPU time (cpu_s) and Newton iterations of each bench from `signoff sim signoff/bobriq.toml BENCH --corner C` on the schematic. Before is commit a4b94ee, or the clean-clone CI run of section 1 where no run of that commit was made. After is the commit named, whose files for that bench differ from those of commit 0a32c2d in comments at most. The same work took up to a third more CPU time when the machine carried more runs, as the second runs after at tt and ff show, and the runs before at tt shared it with more runs than those after, so the iterations are the better comparison.

| Bench | Corner | CPU before (s) | CPU after (s) | Iterations before | Iterations after | Commit after |
|---|---|---|---|---|---|---|
| ring | tt | 824.6 | 557.6 | 347,846 | 269,981 | 50fc2d0 |
| ring | tt | | 647.8 | | 269,981 | 16f4457 |
| ring | ss | 964.8 | 715.5 | 419,835 | 322,297 | 0a32c2d |
| ring | ff | 974 (CI) | 706.8 | | 311,423 | 0a32c2d |
| divider | tt | 271.1 | 142.1 | 130,407 | 75,108 | 0a32c2d |
| divider | ss | 287 (CI) | 141.2 | | 77,650 | 0a32c2d |
| divider | ff | 273 (CI) | 134.4 | | 72,656 | 0a32c2d |
| model | tt | 525.1 | 351.1 | 210,572 | 184,243 | f06921c |
| model | tt | | 423.0 | | 184,243 | 16f4457 |
| model | ss | 436.1 | 373.4 | 187,220 | 159,436 | 0a32c2d |
| model | ff | 672.0 | 480.4 | 290,583 | 247,329 | 50fc2d0 |
| model | ff | | 570.4 | | 247,329 | 16f4457 |

The ring bench's savings sit in its tuning map, flatness points and latched starts, which fell from 275,502 to 197,637 iterations at tt and from 327,189 to 229,651 at ss. Its 30 I/Q seeds are untouched, because their figure averages the last five whole cycles of each record, so a run stopped earlier would average other cycles. The model bench's savings are in its ring points (78,958 to 55,262 iterations at tt, 77,085 to 51,761 at ss and 121,344 to 82,902 at ff) and its varactor and PFD delay runs. Its noise transients and noise states, the PFD charge run, the pump sweeps and bobriq-model are untouched and now take about two thirds of it.

Every figure that the ring and model benches print came out the same as in the run before, line for line, for the ring at tt and ss and for the model at every corner, and the ring's figures at ff are those of the release run in the datasheet's ring table. The divider margin was 2.0885, 1.4768 and 3.3636 at tt, ss and ff, as before.

The fault divider_bits_reversed was run by applying its patch with `patch -p1` to a copy of the project and running the divider bench there. The table below gives those runs. Ratio 19 divides by 28, so it failed at the starting point and at 0.5 times f_req, and the search stopped there.

| Fault | Corner | Divider runs | CPU (s) | Iterations | fmax_ratio | Commit |
|---|---|---|---|---|---|---|
| divider_bits_reversed | tt | 2 | 60.4 | 32,997 | 0 | 6c8500d |
| divider_bits_reversed | ss | 2 | 67.6 | 36,961 | 0 | 01d6b56 |
| divider_bits_reversed | ff | 2 | 84.6 | 46,845 | 0 | 6f9d773 |

At tt the fault's divider search was that of commit 0a32c2d, whose repeat of a stopped run with three right periods does not arise in a run of one period, and its ring points were those of commit 0a32c2d. At ss the ring points carried noopiter, which did not change f_req (6.1701 GHz, as without it). At ff the run at 0.5 times f_req (2.9371 GHz) stopped at 12.5 ns on a timestep error at xdiv.x0.ab with its step of 3.4 ps, and the bench repeated it at half the step, as it does for any divider run, which took the fault's cost at ff to 84.6 CPU-s.
