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

## 5. Ring bench, second pass

### 5.1 Where the time went

The table below splits the ring bench's run at tt at commit ac82891 (`RING_JOBS=2 signoff sim signoff/bobriq.toml ring --corner tt`) by part, from the Newton iterations and the elapsed time in each ngspice log. The bench's cpu_s was 373.7 s, and the logs summed 368.8 s, so the shell, the mismatch netlists and the measurement tool take about 5 s.

| Part | Runs | Iterations | Log time (s) | Share |
|---|---|---|---|---|
| Tuning map | 48 | 113,775 | 147.7 | 42 % |
| Flatness points | 30 | 61,190 | 96.3 | 23 % |
| I/Q seeds | 30 | 68,228 | 88.9 | 25 % |
| Latched starts | 2 | 7,149 | 9.0 | 3 % |
| Supply ramp starts | 2 | 15,523 | 20.2 | 6 % |
| Load on vctrl | 1 | 4,116 | 6.7 | 2 % |

Matrix loading, which is the evaluation of the BSIM-CMG devices, is about 90 % of every run's analysis time, so the cost follows the iterations. Every run but the supply ramps solves its operating point with the ring held by .ic. Newton fails there from its default start, and ngspice falls back to dynamic gmin stepping, which took about 260 iterations a run at tt, 800 to 950 at ss and 280 to 400 at ff. That is 11 % of the bench at tt, 31 % at ss and 12 % at ff. The transients take about four iterations a step, and their maximum step binds throughout. A ring point runs about 0.7 of a period to its first edge, then the two periods that it skips and the three that it measures, and stops at its sixth edge. The supply ramps ran to the end of their windows, 1.0 and 2.0 ns past the sixth edge after 3 ns at tt.

### 5.2 Changes

- The held state of each band at mid window is solved once, and its node voltages at 0 s are written as a nodeset, which every map and flatness point of that band includes. From it Newton converges in 5 to 12 iterations. Band 15 is solved by gmin stepping and every other band from a solved band with one bank bit more, in 8 to 14 iterations. In Gray code order, where half of the steps switch a bit on, five of the sixteen bands fell back to gmin stepping at tt. The source nodes, the eight held ring nodes and the devices' internal nodes are left out of the nodeset.
- The I/Q seeds include the nodeset of the nominal latched state at the 5.0 GHz point, solved once by gmin stepping. The seeds converged from it in 6 to 10 iterations, except two at ss that fell back to gmin stepping.
- The supply ramps take their operating point with both supplies at 0 V, where every node but vctrl sits at 0 V, instead of uic. With uic, ngspice 45 fulfils the stop measure at 0 s, so the ramps had kept their whole window. They now stop at the sixth edge after 3 ns as the latched starts do. Their edges came within 5 ps of those from uic at tt.
- ring_table.sh uses nodesets only when RING_NODESETS names a folder, which the ring bench sets. The divider, model and noise benches call it without one and are unchanged.

The load run keeps gmin stepping. From the band's nodeset its operating point differed by 31 µV at the source follower (xvco.vshift), and at ff the supply current read 1235.2 µA against 1238.3 and the nominal I/Q error 0.1474 deg against 0.1489, close to what noopiter gave in section 3 (1235.2 µA and 0.1473 deg).

### 5.3 Tried and dropped

The following were run and left out, because they moved figures beyond their noise or saved little.

- A longer maximum step for the map. `RING_TMAX=3.5p` and `RING_TMAX=4p` with `bash benches/ring_table.sh` of commit ac82891, on bands 0, 3, 8 and 15 at 0.15, 0.35 and 0.55 V at tt, raised every frequency, band 15 at 0.15 V from 2.2595 GHz to 2.2606 and 2.2619 GHz and band 0 at 0.35 V from 7.1480 GHz to 7.1620 and 7.1756 GHz.
- A step of 5 ps instead of 4 ps for the I/Q seeds, in decks of seeds 1, 4, 10 and 30 at tt that were not committed. It saved 14 to 19 % of their iterations but moved seed 4's error from 3.746 to 3.857 deg and its frequency by 0.2 %.
- One skipped period instead of two, or two measured periods instead of three. From the edges of every map and flatness point of the tt run, the frequency moved by up to 0.15 % and 0.05 % (band 0 at 0.15 V). In band 0 every bank switch is off, and the floating nodes behind the switches drift through the whole run, so the frequency keeps moving and an earlier window reads another value.
- Looser tolerances and noopiter, in copies of the tt run's decks for band 0 at 0.15 V, band 3 at 0.35 V and band 15 at 0.15 V, which were not committed. reltol=2e-3, or vntol=1e-5 with abstol=1e-10, gave 0.6 to 4 % fewer iterations and moved the frequencies by up to 1.4e-5 of their value. noopiter saved 94 iterations on the first two points and cost 15 more on the third.

### 5.4 Results

The table below gives every run of `RING_JOBS=2 signoff sim signoff/bobriq.toml ring --corner C` made for this pass at commits ac82891 (before) and 0fb8b13 (after), in the order in which they ran at each corner. The machine carried other benches throughout (load average 4 to 7), and the same run at tt took from 333.7 to 373.7 CPU-s, so the iterations are the comparison that holds. Log time is the elapsed time that the ngspice logs give, summed, and its share for an iteration shows the load.

| Corner | Commit | CPU (s) | Iterations | Log time (s) | Log time per iteration (ms) |
|---|---|---|---|---|---|
| tt | ac82891 | 373.7 | 269,981 | 368.8 | 1.37 |
| tt | 0fb8b13 | 335.6 | 239,502 | 330.5 | 1.38 |
| tt | ac82891 | 333.7 | 269,981 | 327.6 | 1.21 |
| tt | 0fb8b13 | 371.0 | 239,502 | 364.7 | 1.52 |
| tt | ac82891 | 355.9 | 269,981 | 351.7 | 1.30 |
| ss | ac82891 | 411.4 | 322,297 | 405.9 | 1.26 |
| ss | 0fb8b13 | 314.7 | 223,722 | 310.0 | 1.39 |
| ff | ac82891 | 430.6 | 311,423 | 424.7 | 1.36 |
| ff | 0fb8b13 | 372.2 | 271,917 | 365.5 | 1.34 |

The iterations fell by 11.3 % at tt, 30.6 % at ss and 12.7 % at ff. The operating points, which took 40 to 43 s of the logs at tt, 130 s at ss and 57 s at ff, now take about 7, 11 and 7 s. At tt that saving is about as large as the spread between runs of the same commit.

Every figure in the bench's summary came out as before at each corner, and as in the datasheet's ring table. The frequencies of the map and flatness points moved by at most 1e-5 of their value, except band 10 at 0.35 V at tt (3.3e-5), and one printed slope ratio changed in its last digit (band 11 at ff, 1.002 to 1.003). The I/Q errors of some seeds moved. At tt these were seed 30 (2.3888 to 2.4569 deg), seed 10 (1.6699 to 1.6890), seed 1 (1.2200 to 1.2130) and seed 27 (0.9357 to 0.9387), at ff seed 13 (1.1528 to 1.1203) and seed 5 (1.7764 to 1.7736), and every other seed moved by 0.0012 deg or less. The operating points from the nodeset and from gmin stepping differ by about 0.1 mV at the divider's dynamic nodes, within the Newton tolerance, and the spacing of seed 30 was still settling over the five cycles measured. The worst seed is seed 4 at every corner, and its error did not move.

Scaled by the iterations, the clean-clone CI run's 674.8, 778.9 and 770.2 CPU-s would become about 599, 541 and 673 CPU-s, so the aim of 500 CPU-s a corner is not reached. What remains is transient time at a maximum step and over windows that set the figures (section 5.3).
