.. ============================================================================
.. design_review.rst    Review findings and the runs that cover them
.. ============================================================================

=====================
BOBRIQ design review
=====================

1. Findings
===========

The plan was reviewed against the requirements before any design work. Each
finding below was shown by a worked case. The table gives the case, its
severity, the fix that went into the design, and the test or run that covers
it. Where that test does not exist yet, the table says so, and the item is on
the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The first filter, sized for 60 degrees on its second-order part only,
       gave 39 degrees at nominal and 31 degrees at ss once the third pole, the
       load of C3 on C1 and the 2 ns sampling delay were counted.
     - Serious
     - Filter sized on the whole network at 70 degrees: C1 1.0 pF, C2 31 pF,
       R2 3.7 kOhm, R3 14 kOhm, C3 (with the varactor load on vctrl) at most
       C1/10.
     - The filter is built with these values (lf), with C3 at 87 fF beside
       about 13 fF of the flattened ring's load. The ctest case of the plan's
       loop with T3 and the delay (59.7 degrees at 7.64 MHz) and the
       phase_margin row of the model bench at every corner.
   * - DR2
     - With a MOS-capacitor swing of 1.4 Cu, adjacent bands overlapped by only
       7 to 17 percent of their step at ss (limit 25 percent).
     - Serious
     - The MOS capacitor swings at least 2.0 Cu over the control window at tt.
     - band_overlap on the ring bench at every corner.
   * - DR3
     - A 32-cycle count of fvco/N could end the search on a band whose bottom
       lies above 4.0 GHz at ff, so vctrl ran to the rail.
     - Serious
     - Counts of fvco/8 from the third divider cell, a last count of the
       neighbour across the target, and a two-point check that the target lies
       inside the window.
     - The logic bench case band_boundary and the model bench's cold starts
       (every ratio) at ff.
   * - DR4
     - At ff and N = 16 the two-point difference was 5.4 counts, so the trim
       erred by up to 29 percent and the needed pump current lay above the top
       code.
     - Serious
     - Counts of fvco/8 at 0.25 and 0.75 of vdd, Icp = Iu (4 + trim) with
       Iu = 16.5 uA, a failed calibration under 6 counts, and a varactor C-V
       held flat over the middle half of the window.
     - bandwidth_low at ff over every ratio on the model bench, the logic
       bench case with a difference of 5 counts, and tuning_flatness on the
       ring bench.
   * - DR5
     - A ratio step from 18 to 19 at ff (+5.6 percent) left the band, so the
       loop slipped and nothing was left to compare.
     - Serious
     - The 2.0 Cu swing of DR2, a preset band holding 4.5 and 4.75 GHz in the
       agree bench, and a RATIO write that recalibrates when the new target
       lies outside the band's measured span.
     - The logic bench cases with RATIO written while locked inside and
       outside the band's middle half, and the agree bench, whose preset band
       must hold 4.5 and 4.75 GHz in the middle half of its window or the
       bench stops. agree_ratio_peak and agree_ratio_settle are met at tt, ss
       and ff in the whole sign-off run recorded in the datasheet (section 8).
   * - DR6
     - A loop 1.1 percent fast slipped every 90 cycles with lock held, and a
       loop that could never lock restarted forever.
     - Serious
     - Lock after 64 clean samples, a single repeat drops it, and three
       restarts set calibration failed.
     - The logic bench cases with the ring 1 percent fast and slow, stuck
       0.5 percent fast, and with the target outside every band. The planted
       fault lock_forgives_repeat (a detector that lets one repeat pass) fails
       seven checks of the logic bench, three of them in the stuck case.
   * - DR7
     - A written band 0 at ff drives clk_div near 690 MHz.
     - Minor
     - clk_div is timed at 750 MHz and the fvco/8 counter clock at 1.5 GHz.
     - flow_setup and flow_hold on the flow bench, which times the routed
       logic with its SPEF at the slow and fast libraries with a 5 percent
       derate, clk_div at 1333 ps and clk_tap at 667 ps (datasheet section
       13), and the planted fault flow_slow_corner_libraries, which fails
       flow_setup in the release run.
   * - DR8
     - Bandwidth was undefined (open-loop crossover 7.2 MHz against a
       closed-loop -3 dB bandwidth of 13.4 MHz).
     - Minor
     - Bandwidth is the open-loop unity-gain frequency, and the closed-loop
       -3 dB bandwidth and peaking are printed beside it.
     - The known-loop ctest case of DR1, and the model bench, which prints
       the closed-loop -3 dB bandwidth and peaking beside every figure.

2. Second reading of the plan
=============================

A second reading worked five more cases through the plan. Each is entered
below where it held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR9
     - The eight main inverters form one even loop through the crossed wrap,
       which can latch with p0 = n0 = p2 = n2 = 1 and the odd stages at 0 if
       the cross-coupled inverters are weak. A supply ramp can end there, and
       no restart exists.
     - Serious
     - The cross-coupled inverters are sized at 10 fins against 12 in the
       main inverters. At 4 and 6 fins the latched state held at every
       corner, and at 8 fins it broke at tt only.
     - ring_start on the ring bench, which starts the ring from the latched
       state and from a supply ramp at every corner, ring_start_mismatch on
       the same bench (the latched start on each of 30 mismatch seeds), and
       make ring-starts, which ran every start case on every seed at tt, ss
       and ff with no failure (datasheet section 5).
   * - DR10
     - The restart count is never cleared, so the fourth loss of lock over a
       long life stops a healthy PLL with calibration failed. Clearing it on
       every lock instead lets a loop 0.5 percent off frequency restart
       forever.
     - Serious
     - The count is cleared only after lock has held for 4096 reference
       cycles.
     - The logic bench cases with four losses of lock far apart (no
       calibration failed), four close together (calibration failed) and a
       ring stuck 0.5 percent off.
   * - DR11
     - RATIO had no reset value, and a write during the band search either
       left the search aimed at the old target or waited for lock and then
       recalibrated, about 5.2 us in all.
     - Serious
     - RATIO resets to 16. An accepted write before lock restarts step 1 at
       once with the new ratio and does not count as a restart.
     - The logic bench case with a RATIO write before lock, and cold_start,
       which the model takes with RATIO written on the 50th reference cycle.
   * - DR12
     - At ss a loop trimmed to 1.2 of its target gain at N = 20 reaches about
       1.33 after a RATIO write to 18 that keeps band and trim, giving about
       48 degrees against 50.
     - Serious
     - A RATIO write that keeps the band recomputes the trim for the new N
       from the stored two-point difference.
     - The model bench's bandwidth and phase-margin rows, which include every
       RATIO write that keeps the band, and the logic bench case that checks
       the recomputed trim.
   * - DR13
     - The cold-start budget counts step 3 once. Its repeat after a band move
       gives 924 cycles, 3.70 us against 3 us, and nominal runs may never take
       that path.
     - Serious
     - The repeat is replaced by one 40-cycle count at 0.50 vdd in the new
       band, with the measured slope scaled by the square of the frequency
       ratio, for 692 cycles in all.
     - The logic bench case band_moved_in_step3 and the model bench's
       coldstart_band_move_us.

3. Review of the first loop
===========================

The first closed loop was read with its benches, its lock transient and the
costs of a whole sign-off run, and the revised plan was read once more. The
table gives each finding and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - The whole transistor loop costs 5 to 7 CPU-s per ns, so its 500 ns
       lock run took 2,800 to 3,400 CPU-s a corner, and the whole sign-off
       run would reach about 22,000 CPU-s with the benches still to come.
     - Serious
     - The loop bench in two runs, ring decks that load the tap with divbuf
       and one 2/3 cell, the divider's highest frequency by bisection, a
       model bench that characterises only the bands that hold a target, and
       an agree bench that characterises its preset band and the band beside
       it and takes both steps in one fitted run. cpu_s is the CPU time of
       the bench's processes, since ngspice's analysis time is clock time and
       grew with the load of the whole run (failure note "Bench CPU time was
       the clock time of the analyses").
     - The cpu_s figure of every bench and the bench-cost table of the
       datasheet (section 9), which counts the planted faults' runs too. The
       flow bench added about 2,000 CPU-s, which the budget cannot hold
       beside the other benches, and stands in the pending list.
   * - DR15
     - Ten transistor cycles started from the end state of a behavioural run
       show nothing, because a ring fit 0.05 to 0.09 percent off ramps the
       edge error by 1.8 to 3.6 ps a cycle.
     - Serious
     - The ring is fitted at the runs' own time step and with the top's wire
       loads. Run 2 aligns the reference to the transistor divider's first
       edge, starts at the transistor ring's lock voltage, holds ten cycles
       and then steps the reference by 20 ps. Run 1 takes the same step from
       the same state.
     - The loop bench's own rows loop_count (no miscounted cycle) and
       loop_correction (within 20 percent of run 1, cycle by cycle).
   * - DR16
     - The transistor loop settled about twice as slowly as a behavioural
       loop fitted to it.
     - Serious
     - Found to be a start-frequency error of 26 MHz at the preset vctrl,
       which C2 removes at the slow mode near the 1.4 MHz zero, and a fit
       taken from decks without the top's wire loads. The fit now uses the
       loop's own loads and options.
     - The failure note "Transistor loop settles slower than its behavioural
       fit" with its comparison, the loop_correction row, and the four agree
       rows (model against the fitted loop of run 1). agree_phase_settle is
       missed at ss and ff, because the fitted loop is still drifting toward
       its static phase error when the step comes, and the whole-transistor
       step responses (make step FULL=1) are not built. Both stand in the
       pending list.
   * - DR17
     - The ring's local slope at mid window was 1.27 times its two-point
       secant and fell to about 0.6 of it near the quarter points, so the
       trim missed wherever lock landed off mid.
     - Serious
     - Each node's varactor is split between SLVT devices on a source
       follower below vctrl and SRAM-threshold devices on vctrl, which holds
       the local slope within 6 percent of the secant over the middle half
       of the window. A RATIO write keeps the band only in the middle half of
       its measured span.
     - tuning_flatness on the ring bench at every corner, and
       bandwidth_low, bandwidth_high and phase_margin on the model bench
       over every band, ratio and kept-band RATIO write.
   * - DR18
     - At the power as built the budget's figure of merit would give a ring
       term of 4.7 to 5.2 ps.
     - Serious
     - The ring's phase noise is estimated from its ISF and from .noise at
       17 states over the cycle at the 5.0 GHz band of every corner. Its term
       through the loop's high-pass stays under 2.5 ps at ss, so the ring
       was not resized.
     - The jitter row on the model bench, an estimate that folds the ring,
       pump, filter, reference buffer, PFD and divider through the loop at
       each corner's lock point (datasheet section 10), with the ring's phase
       noise at 1 MHz and its figure of merit beside it. The ring part stays
       under 2.6 ps at every corner, so the ring was not resized.
   * - DR19
     - The loop run at ff stopped on "timestep too small" within its first
       nanosecond.
     - Serious
     - The outputs of the kit inverters that stand for the serializer and
       logic inputs were left open. The kit cells carry no junction areas, so
       each open output had a pole well under a picosecond, on which the
       trapezoidal rule rang at a 4 ps step until an edge of the ring or the
       reference stopped the run. Each output now carries its next stage, one
       INVx4 input, and no step or option was changed.
     - The failure note "Whole loop stops at ff with a 4 ps step" with its
       evidence, and the loop rows at ff, which the loop bench now measures.
   * - DR20
     - A band move in step 3 without its 8 settling cycles, and a RATIO write
       late after reset, push the cold start past 3 us.
     - Minor
     - The 8 cycles are counted (700 cycles in all), and cold start is taken
       from reset release with RATIO written within 50 reference cycles.
     - cold_start and coldstart_band_move_us on the model bench, and the
       logic bench case band_moved_in_step3.
   * - DR21
     - The PFD reset pulse was 27 ps at ff, the bench scripts wrote a fixed
       kit path, div23 held a .ic line, and the benches repeated their
       environment checks.
     - Minor
     - The reset path drives one starved inverter, for 32.6 to 47.3 ps over
       the corners. The kit path comes from PDK_ROOT, the .ic is in the decks
       that need it, and benches/common.sh holds the shared checks.
     - The PFD reset testbench (benches/pfd_reset.sh) and the model bench's
       pfd_deadzone_ps and pfd_reset_ps at every corner.
