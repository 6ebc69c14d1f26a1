# Model bench over its CPU share after the stop measures

## 1. Symptom

The model bench took 452, 407 and 529 CPU-s at tt, ss and ff in the last whole sign-off run, against an aim of 300 a corner. The fault pump_unit_double reruns the whole bench at every corner, and the agree bench runs the same filter, pump, divider, PFD and varactor decks and the ring points of the preset band and its neighbour, so each second saved here counts two or three times.

## 2. Cause

The table below splits `signoff sim signoff/bobriq.toml model --corner C` at commit ac82891 into its parts, as Newton iterations from the ngspice logs. The iteration count does not depend on the machine's load. These runs took 237.9, 198.1 and 340.8 CPU-s at tt, ss and ff, and the CPU time of the same work rises with the machine's load. bobriq-model adds about 14 CPU-s at tt (4.2 for the sweep, 9.9 for the cold starts, 0.1 for the jitter).

| Part | Script that writes the decks | Runs (tt, ss, ff) | tt | ss | ff |
|---|---|---|---|---|---|
| ring points | ring_table.sh | 27, 22, 35 | 55,262 | 51,761 | 82,902 |
| ring noise transients | ring_noise.sh | 2 | 38,870 | 40,366 | 40,566 |
| ring noise states | ring_noise.sh | 1 | 20,350 | 9,610 | 23,780 |
| PFD and pump charge | model.sh | 1 | 24,752 | 22,252 | 43,340 |
| pump DC sweeps | model.sh | 1 | 17,920 | 13,446 | 17,441 |
| divider delays | model.sh | 1 | 11,048 | 8,740 | 8,802 |
| varactor runs | model.sh | 3 | 8,889 | 9,010 | 12,449 |
| edge, pump and filter noise | model_noise.sh | 5 | 3,698 | 3,226 | 16,387 |
| PFD path delays | model.sh | 1 | 3,158 | 844 | 1,358 |
| filter values | model.sh | 1 | 296 | 181 | 304 |
| total | | | 184,243 | 159,436 | 247,329 |

The ring points and the ring noise runs hold 62, 64 and 59 % of the iterations at tt, ss and ff. Their decks are written by ring_table.sh and ring_noise.sh, which the model bench calls with the bands and control voltages that it needs.

Every band in the characterisation is read by a figure. The forced-band loops of the sweep use each band that holds a target, and the logic's own search in the cold starts tries the others. At ss band 3 holds no target, but with its lines taken out of model.char (`bobriq-model coldstart` on the ss characterisation) coldstart_n16_us moved from 2.552 to 2.58 us, since the search tries band 3 at N = 16 and the fitted stand-in for it answers differently. Every control voltage of a band is read as well, by the window check, the lock point and its slope, and the logic's counts at a quarter and three quarters of vdd.

Within the decks of model.sh, the operating point took much of the shorter runs at tt. In the divider deck and both PFD decks it failed by direct iteration, by dynamic gmin stepping and by true gmin stepping before source stepping converged, which took 2,694 of the 3,158 iterations of the PFD delay run and about 2,700 in each of the other two. At ss and ff dynamic gmin stepping converged. Each of the 32 pump sweeps started with a direct attempt that failed, about 100 iterations each, before dynamic gmin stepping.

## 3. Fix

No circuit, stimulus, maximum step, window or measurement was changed.

- The divider deck and both PFD decks start their operating point by source stepping (`noopiter gminsteps=0`). It converged at tt, ss and ff. A deck whose operating point still fails that way is run once more with the whole sequence.
- The pump deck skips the direct attempt (`noopiter`), so each sweep starts by dynamic gmin stepping.

The new operating points agree with the old ones to the solver's tolerance, and the pump currents in model.char moved by at most 7e-6 of their value. The PFD charges moved by at most 3e-4 of their value at ss and 4e-5 at ff. At tt the charge at -4.78 ps, inside the dead zone where UP and DN nearly cancel, moved from -2.742e-16 to -2.877e-16 C, and the others by at most 1e-4 of their value. For scale, the same tt deck at a 2.5 ps step moved the charge at -2.69 ps from 1.61e-16 to 3.61e-16 C and the phases by up to 0.7 ps, so the change lies well inside the deck's own step error.

The following were tried and not kept.

- Source stepping on the pump sweeps cut them from 17,920 to 6,405 iterations at tt, but at ff it failed on all 32 sweeps after 1.16 million iterations.
- Source stepping on the PFD edge noise deck at ff cut it from 6,048 to 969 iterations, but the operating point at xpfd.ue changed, its stage time constant went from 7.334 to 6.948 ps, and jitter_pfd_ps from 0.0360 to 0.0357 ps.
- Source stepping on the ring's held-state noise deck cut it from 20,350 to 13,680 iterations at tt and from 23,780 to 15,058 at ff, but raised it from 9,610 to 12,600 at ss. That deck belongs to ring_noise.sh, so it was run on its own and not through the bench.
- A DC sweep nested over trim bit 0 solved its operating point afresh at each outer step, so it saved nothing, and a nodeset on nbias and pbias left the direct attempt failing.
- A 10 ps step on the PFD deck at tt stopped with a timestep error at ref_in, as the 5 ps step does at ff (pfd-deck-timestep-ref-in.md).

## 4. Results

The table below gives `signoff sim signoff/bobriq.toml model --corner C` with MODEL_JOBS=2 before, at commit ac82891, and after, at commit e8eb1df. CPU time is the bench's cpu_s. The runs shared the machine with a varying number of other runs, so the iterations are the better comparison.

| Corner | CPU before (s) | CPU after (s) | Iterations before | Iterations after | Change |
|---|---|---|---|---|---|
| tt | 237.9 | 244.7 | 184,243 | 173,195 | -6.0 % |
| ss | 198.1 | 208.6 | 159,436 | 154,147 | -3.3 % |
| ff | 340.8 | 266.6 | 247,329 | 242,077 | -2.1 % |

Every figure that the bench prints came out as before except lock_vctrl_error_max_mv at every corner and pfd_gain_min at tt, which the next table gives. lock_vctrl_error_max_mv is the largest difference between the event model's settled vctrl and the lock point from the ring's curve, under 6 µV at every corner. bandwidth_low, bandwidth_high, phase_margin, cold_start, jitter and jitter_stretch are unchanged at every corner.

| Figure | Corner | Before | After |
|---|---|---|---|
| pfd_gain_min | tt | 0.6949 | 0.6951 |
| lock_vctrl_error_max_mv | tt | 0.00184052 | 0.0018406 |
| lock_vctrl_error_max_mv | ss | 0.000824048 | 0.000822672 |
| lock_vctrl_error_max_mv | ff | 0.00584814 | 0.0058472 |

The agree bench's characterisation was run alone at tt, `signoff sim signoff/bobriq.toml agree --corner tt` with bobriq-model not built, so that the bench stopped once model.char was written. It ran 12 ring points, the three varactor runs at band 4 and the same filter, pump, divider and PFD decks. The table below gives that run before and after. Its model.char differed in the same pump and PFD lines as the model bench's.

| Run | CPU before (s) | CPU after (s) | Iterations before | Iterations after | Change |
|---|---|---|---|---|---|
| agree characterisation, tt | 92.5 | 96.7 | 89,917 | 78,869 | -12.3 % |
| agree bench, tt | 571.8 | 558.2 | 399,709 | 388,661 | -2.8 % |

The whole agree bench at tt (`signoff sim signoff/bobriq.toml agree --corner tt`, the second row) printed the same figures before and after, its four rows at 3.73, 16.67, 7.04 and 3.45 %.

The fault pump_unit_double was run by applying its patch with `patch -p1` to a copy of the project at commit e8eb1df, building the model there with `make model`, and running the model bench at ss. phase_margin came out at 33.0449 deg (at least 50) and bandwidth_high at 16.5928 MHz (at most 12), both missed as in the datasheet's fault table, for 199.5 CPU-s and 154,034 iterations. No deck of that run needed the second attempt with the whole operating-point sequence. The fault was not run at tt or ff.

## 5. Open

The aim of 300 CPU-s a corner is not met by the model bench's own decks. Their share is about a third of the iterations, and the largest of them, the PFD and pump charge run, is set by its maximum step of 5 ps (2.5 ps at ff) over twelve 4 ns reference cycles. The rest of the cost lies in the ring points of ring_table.sh and the ring noise runs of ring_noise.sh.

## 6. Ring points and held noise states

### 6.1 Where the time went

Section 2 puts 62, 64 and 59 % of the bench's iterations at tt, ss and ff in the ring points of ring_table.sh and the ring noise runs of ring_noise.sh. Each ring point solved its held travelling state from scratch, and Newton failed there every time and fell back to gmin stepping. The ring bench had already been given a nodeset for each band (bench-cost-ring-divider-model.md, section 5), but the model bench called ring_table.sh without RING_NODESETS.

The held-state noise deck ran two ac runs and eight noise runs at each of its 17 states, in one deck. ngspice solves the operating point afresh for every ac and noise analysis, and it starts each time from the same cold start. Each of the 170 operating points therefore took a full gmin stepping sequence, 76 to 152 iterations at tt, and the ten points of one state took exactly the same count.

### 6.2 Changes

No circuit, stimulus, maximum step, window, state or measurement was changed.

- model.sh passes RING_NODESETS to ring_table.sh, with a folder ring_nodesets in its run folder that is cleared at the start of each run. Each band's held state at mid window is solved once and every point of the band starts from it.
- The model bench asks for its bands a few at a time, as its band search goes, so a band often had no solved band with one bank bit more, and it was solved from scratch. ring_table.sh now starts such a band from the solved band with the fewest bits changed. Band 4 from band 8, with two bits changed, converged in 20 iterations at tt and 23 at ss. Where the start failed (band 7 at tt, band 3 at ss, bands 12 and 14 at ff) gmin stepping took over, and the band cost within 16 iterations of a start from scratch. The ring bench asks for all 16 bands in one call, where every band but band 15 finds a solved band with one bit more, so it never takes the new start. The ring bench was not run again.
- ring_noise.sh solves the operating point of every state once, in a deck of its own (hold_op.sp) with gmin stepping as before, and writes each as a nodeset. Each state then runs its ten analyses in its own deck (state_J.sp) from that nodeset, two decks at a time. Every operating point now converges in 5 iterations (6 for one state at ff).

The noise and capacitance files of the states agree with those of the single deck to within 8.4e-9 of their value at every corner, for every entry above 1e-4 of the largest in its row.

### 6.3 Checked and not changed

- Both noise transients already end where they are read. The reference run is averaged over every cycle after its start for the ISF, the period and the supply power, and the last kick is read at the reference's last edge, which the kicked run must reach.
- Every ring point and every noise run is read by a printed figure (section 2 for the ring points). The charge kicks give the datasheet's kick rows.
- One nodeset for all the states was tried in decks written from the tt run's held-state deck, which were not committed. From the nodeset of state 0, state 0 converged in 5 iterations but the other states took 178 to 252, more than gmin stepping. Source stepping on the same decks took about 72 iterations a point at tt, against 5 from the state's own nodeset.

### 6.4 Results

The table below gives `MODEL_JOBS=2 signoff sim signoff/bobriq.toml model --corner C` before, at commit 47b0e16, and after, at commit 7bac96b, as Newton iterations summed from the ngspice logs and the bench's cpu_s. Other benches shared the machine with a load that fell during the session, so the iterations are the comparison that holds.

| Corner | CPU before (s) | CPU after (s) | Iterations before | Iterations after | Change |
|---|---|---|---|---|---|
| tt | 248.8 | 129.0 | 173,195 | 149,495 | -13.7 % |
| ss | 246.2 | 113.1 | 154,147 | 127,773 | -17.1 % |
| ff | 230.9 | 177.6 | 242,077 | 213,007 | -12.0 % |

The next table splits the same runs by the two parts that changed. The ring points include the band nodesets.

| Part | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ring points | 55,262 | 49,027 | 51,761 | 33,186 | 82,902 | 74,374 |
| ring noise states | 20,350 | 2,885 | 9,610 | 1,811 | 23,780 | 3,238 |

Every line that the bench prints came out as before at every corner, apart from cpu_s. bandwidth_low, bandwidth_high, phase_margin, cold_start, jitter and jitter_stretch are unchanged. In model.char one ring frequency moved in its fifth digit at ff (band 11 at 0.1837 V, 4.0215 to 4.0216 GHz), and none at tt or ss.

The same runs at commit b64375c, before a band could start from the nearest solved band, took 150,050, 129,621 and 213,465 iterations (212.8, 206.5 and 199.6 CPU-s) with the same printed lines.

The fault pump_unit_double was run by applying its patch with `patch -p1` to a copy of the project at commit 7bac96b, building the model there with `make model`, and running the model bench at ss. phase_margin came out at 33.0449 deg (at least 50) and bandwidth_high at 16.5928 MHz (at most 12), both missed as before, for 108.9 CPU-s and 127,660 iterations. The fault was not run at tt or ff.

The agree bench's characterisation was run alone at tt, `signoff sim signoff/bobriq.toml agree --corner tt` with bobriq-model not built, so that the bench stopped once model.char was written. It ran 12 ring points and no ring noise. Its iterations went from 78,869 at commit 47b0e16 to 76,412 at commit 7bac96b (53.3 and 48.9 CPU-s), and model.char came out the same.

### 6.5 Open

What remains of the ring noise is its two transients, about 20,000 iterations each at every corner, set by their maximum step of 2 ps over 21 kick spacings. The ring points now spend nearly all of their iterations in transients at the step cap of their corner. Neither can be cut further without moving the figures that read them.
