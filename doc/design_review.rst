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
       held flat over the middle half of the window. The pump is now
       Icp = Iu (13 + trim) with Iu a third of the bias unit (DR22).
     - bandwidth_low at ff over every ratio on the model bench, the logic
       bench case with a difference of 5 counts, and tuning_flatness on the
       ring bench.
   * - DR5
     - A ratio step from 18 to 19 at ff (+5.6 percent) left the band, so the
       loop slipped and nothing was left to compare.
     - Serious
     - The 2.0 Cu swing of DR2, a preset band holding 4.5 and 4.75 GHz in the
       agree bench, and a RATIO write that recalibrates when the new target
       lies outside the band's measured span, since narrowed to the middle
       half of the window (DR26).
     - The logic bench cases with RATIO written while locked inside and
       outside the middle half, and the agree bench, whose preset band must
       hold 4.5 GHz inside the window and keep the band for 4.75 GHz by the
       logic's rule or the bench stops. agree_ratio_peak and
       agree_ratio_settle are met at tt, ss and ff in the whole sign-off run
       recorded in the datasheet (section 8).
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
       rows (model against the fitted loop of run 1). Against the whole
       transistor loop agree_phase_settle is missed at ss and ff (DR42).
   * - DR17
     - The ring's local slope at mid window was 1.27 times its two-point
       secant and fell to about 0.6 of it near the quarter points, so the
       trim missed wherever lock landed off mid.
     - Serious
     - Each node's varactor is split between SLVT devices on a source
       follower below vctrl and SRAM-threshold devices on vctrl, which holds
       the local slope within 6 percent of the secant over the middle half
       of the window. A RATIO write keeps the band only when the new
       target's predicted lock voltage lies in that middle half (DR26).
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
     - The PFD reset testbench, run as make pfd CORNER=C (UP and DN both
       high for 38.23 ps at tt and 32.61 ps at ff at commit fd1c7ed, and
       47.33 ps at ss at commit fb28b7e), and the model bench's
       pfd_deadzone_ps and pfd_reset_ps at every corner.

4. Review of the built specification
====================================

The built design was read once more with every netlist, the loop and agree
benches, the model's equations and tests, the logic, the pending list and the
records, beside the figures of a clean-clone CI run. DR22 to DR26, DR29 and
DR32 are fixed in the design and DR33 in the records. DR27, DR28, DR30 and
DR31 were fixed later, with the model's inputs taken from the corner's own
benches and the agree bench's steps isolated, and their covers name the
runs of the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - The beta-multiplier sits near weak inversion, so the pump's unit current
       times its resistor goes with absolute temperature (50.0, 64.1 and 87.5
       mV at -40, 25 and 125 C at tt, within 2 percent at ss and ff, in an
       operating point of the bias cell loaded by one pump unit). Icp R2 then
       runs from 0.78 to 1.34 of typical, which the trim cannot see.
       bandwidth_low is 4.88 MHz at ff, 3.86 MHz at ss and -40 C and 3.22 MHz
       at ff with resistors 20 percent high. The trim also steps by 17 to 25
       percent at codes 0 to 2 and aims 5 percent low.
     - Serious
     - Fixed. The bias sums its PTAT core, now a ratio of 8 deep in weak
       inversion, with a CTAT leg, a PMOS source-gate voltage held across a
       resistor of the same kind, into the output mirror. The pump is
       Icp = Iu (13 + trim) with Iu a third of the bias unit (5.66 uA at tt),
       so every step is at most 7.7 percent, and the trim aims at 13,500
       A Hz/V (failure note "Pump unit current times R follows absolute
       temperature").
     - The pump bench's rows bias_temperature (the unit current times R
       within 6 percent over -40 to 125 C, 0.8 to 2.0 percent at every corner
       and crossing), bias_corner (within 10 percent of typical, at most 4.6
       percent), bias_start and pump_trim_step (at most 7.7 percent).
       bandwidth_low, bandwidth_high and phase_margin on the model bench:
       6.47 to 8.23 MHz and at least 57.5 degrees at tt, ss and ff in the
       clean-clone CI run at commit 19debad (datasheet section 8), and 6.08
       to 8.92 MHz and at least 57.4 degrees at the four crossings of make
       crossings at commit 5899ccf (datasheet section 12).
   * - DR23
     - The first-stage NMOS of outbuf (8 fins, 5.3 mV) gives about 0.9 degrees
       rms a quadrant, and the drivers and ring leave a floor of about 0.7
       degrees rms (a fit over eleven versions), so the worst of 30 seeds stays
       near 2.3 degrees whatever the first stage, and every version kept the
       ring's load. iq_spacing is 3.75, 4.08 and 3.39 degrees at tt, ss and ff
       and 4.27 degrees at ss and -40 C.
     - Serious
     - Fixed. The ring (inverters, bank capacitors and switches, varactors,
       follower with its resistor and capacitor) and outbuf (first stages and
       drivers) have four times their first fins and capacitance, and C3 is
       cut from 87 to 20 fF, so that the load on vctrl at the window bottom,
       where the phase margin is least, stays near 0.1 pF. The ring runs 3 to
       8 percent faster, as its header no longer starves it (DR24), and the
       analog blocks draw about 3.1 mW at tt.
     - iq_spacing on the ring bench: 2.00, 1.81 and 1.61 degrees at tt, ss
       and ff in the clean-clone CI run at commit 105f552, and 1.50 to 2.05
       degrees at the four crossings of make crossings at commit f47aa03
       (datasheet sections 5 and 12). power on the loop bench (3.08 mW at
       tt) and jitter on the model bench (1.16 to 1.52 ps, an estimate).
   * - DR24
     - At ff with resistors 20 percent high, 1024 fins of header at the bias
       unit of 9.3 uA supply at most 1.19 mA against the ring's 1.24 mA, so the
       ring is starved and its frequency follows pbias (about 59 MHz per mV).
       Seeds 19 and 21 run at 4.17 and 4.42 GHz and count as not started, and
       the jitter estimate reaches 6.15 ps.
     - Serious
     - Fixed. The bias pair and the pump's PMOS mirrors are 32 fins at 120 nm
       a unit (a 2.7 mV sigma), pbias has 1 pF to ground, so that a supply
       ramp finds the header on, and the header is 12,288 fins at 20 nm, which
       carries at least twice the ring's current at 5.0 GHz with the pair's
       mirror 3 sigma weak. The I/Q run lasts five cycles at 4.0 GHz after its
       settle, so a slow seed is measured rather than counted as not started.
     - The ring bench's header_margin (header current with the mirror 3 sigma
       weak over the ring's supply current): 5.28, 7.87 and 3.59 at tt, ss
       and ff in the clean-clone CI run at commit 105f552, and 2.18 to 11.8 at
       the crossings, least at ff_rc_high. ring_start_mismatch is 0 and the
       jitter estimate at most 1.72 ps at every corner and crossing
       (datasheet sections 5, 10 and 12).
   * - DR25
     - Run 1 at ss presets vctrl to mid window, but band 1 locks at 0.464 V,
       132 mV away. The proportional path corrects the frequency within a few
       cycles while C2 stays at the preset, and the phase error left (about 1.1
       ns) decays with a time constant of about 148 ns, which leaves about 10
       ps peak to peak at cycle 130 (12.7 ps measured). The same estimate gives
       0.8 ps at tt, where 0.887 ps was measured.
     - Serious
     - Fixed. The filter's preset is a 6-bit DAC at code/64 of vdd, within 8
       mV of its code at every corner and crossing with the half step
       included. After its counts the logic presets to the lock voltage that
       the two counts predict, 32 + round(16 e / d), for 12 cycles before it
       releases the preset and turns the pump on. Run 1 of the loop bench
       starts from the 0.75 vdd count's preset with the codes and trim that
       the logic's rules give on the fitted ring, goes through the same 12
       cycles and release, and runs, limited to 400 cycles, until three
       successive ten-cycle means of its edge error lie within 0.5 ps.
     - lock_tt, lock and the own row loop_settled on the loop bench at every
       corner: 0.029, 0.366 and 0.002 ps at tt, ss and ff, settled at cycles
       131, 160 and 93, in the clean-clone CI run at commit 19debad
       (datasheet section 7). The preset bench's row preset_error at every
       corner and crossing (at most 7.65 mV). The divider's phase at
       release is not aligned with the reference, so the first comparison
       can move the filter away from the preset before the loop settles,
       which the model's cold start includes and no row isolates (failure
       note "Pump kick at release moves vctrl far from the preset").
   * - DR26
     - A RATIO write keeps the band whenever the new target lies between the
       band's counts at 0.25 and 0.75 of vdd, not only in the middle half of
       the window where the tuning curve is flat, and the logic bench and the
       agree bench hold the same rule. At tt, lock at N = 17 and a write of
       RATIO 19 keep band 5, which locks at 0.528 V with trim 2 and sets the tt
       bandwidth_low figure (5.53 MHz).
     - Serious
     - Fixed. A RATIO write in lock keeps the band only when 7 abs(e) <= 4 d,
       the predicted lock voltage inside the middle half of the window. The
       bound is written once in rtl/bobriq_pkg.sv, from which the model's
       build generates its C++ constants and bobriq-measure codes answers the
       benches.
     - logic_bench: the cases in the middle half (band kept), below and
       above it between the middle half's edge and the count point (each
       must recalibrate) and beyond the count points, and tb/arith_tb.sv's
       checks of the rules. The agree bench picks its band by the same rule
       through bobriq-measure codes, and the model's sweep over every RATIO
       write gives bandwidth_low and phase_margin.
   * - DR27
     - Some inputs of the model are typed or taken from another circuit. The
       preset time constant is a typed 4 ns, searched bands other than the
       found one and its neighbour run as stand-ins from a fitted law, the PFD
       and pump transfer is taken at trim 8 into an ideal vdd/2 source with
       only its offset used, and the ring points come from a deck without the
       top's wire loads and at another time step, so the model's lock vctrl
       differs from the loop's by 20 to 30 mV. The model's static phase is
       -4.1, -2.8 and -7.1 ps against 22.3, 19.3 and 21.1 ps on transistors,
       and at ff the 4.88 MHz loop locks 5 mV inside the window bottom, within
       that shift.
     - Serious
     - Fixed. The ring points of every band that the logic can enter come
       from the loop's own ring deck (benches/ring/point.sp, the top's wire
       loads, 4 ps step), and no band runs as a stand-in. The PFD and pump
       transfer is measured at each target's lock trim and vctrl with the
       filter and the ring's header on the pump (benches/model/pfd.sp); the
       model takes its offset as a charge and its slope as the gain, in the
       event model and in the bandwidth, margin and jitter figures. The
       preset's transient is measured on each filter node
       (benches/model/preset.sp). The agree bench gives the model the fitted
       ring's points, loads and divider delay of its band and the transfer at
       its own trims and the fitted lock voltages.
     - The own row agree_static_phase (model's twin against the fitted
       loop's, at most 5 ps) and the agree rows at every corner, in the
       clean-clone CI run of datasheet section 15 (sections 6 and 8).
   * - DR28
     - The settling-time agreement is ill-conditioned. Its final value is the
       mean of the last five cycles of a record that still creeps, its band is
       10 percent of the peak, it is counted in whole 4 ns cycles (14 percent
       of the model's 28 ns at ss), and the fitted loop gets 11 cycles before
       the step against a slow mode of 41 cycles at ss, while the two sides
       lock 24 to 32 mV apart. agree_phase_settle is 75.9 percent at ss and
       47.1 percent at ff, and the model alone gives 52 to 144 ns for records
       of 35 to 60 cycles.
     - Serious
     - Fixed. Each side's response is its step run less an unstepped twin
       from the identical start (the fitted lock voltage, the model's trim,
       the first DIV edge where the model settled); settling is taken against
       the known final value (0, or the settled error at N = 19 less the
       twin's) and interpolated within the cycle, over 60 cycles after the
       phase step and 110 after the ratio step. The tie between the fitted
       loop and the transistors (loop_correction) is taken in the agree band
       at N = 18. make step FULL=1 runs the whole transistor loop through
       both steps from the same start, less a whole unstepped twin; it is not
       started from a settled snapshot, which would need a settled run of the
       whole loop first, and the twin stands in for one.
     - agree_phase_peak, agree_phase_settle, agree_ratio_peak,
       agree_ratio_settle and loop_correction at every corner in the
       clean-clone CI run of datasheet section 15, and the make step FULL=1
       runs at tt, ss and ff (datasheet section 6). Those runs show the whole
       loop settling 16, 63 and 60 percent later than the fitted loop after
       the phase step at tt, ss and ff, with the peaks and the ratio step
       within 7 percent (DR42).
   * - DR29
     - CI runs one of the four planted faults, since the divider, pump and flow
       faults run in the release run alone. The review's clean-clone CI run of
       the landed design, whose commit the review does not name, took 51
       minutes on 8 cores and 15,360 CPU-s summed over the benches, with the
       loop bench over 25 CPU-minutes at all three corners (1,505 to 1,556
       CPU-s) and the flow bench at 2,442 CPU-s. The logic maps to 5,553 cells,
       with a 44-bit restoring divider and 22-bit products, and its power
       estimate is 2.2 mW against a stretch limit of 1 mW.
     - Serious
     - Fixed. Every fault runs in CI, and the divider bench gives a margin of
       0 as soon as a ratio fails at half of f_req. The logic does its
       arithmetic one bit a cycle and maps to 3,490 cells (2,000 were aimed
       at), with a power estimate of 592 uW. Every fitted run takes a 16 ps
       maximum step, paced short across each DIV edge. The ring and model
       benches start their held operating points from nodesets, and the ring,
       divider and model benches stop each run at the last edge that they
       read. The
       flow leaves the global router's pin access to detailed routing, sleeps
       its idle OpenMP threads and counts its threads without the
       OMP_NUM_THREADS=1 that signoff sets.
     - The bench-cost table of the clean-clone CI run at commit 0c7b7e3
       (datasheet section 9): 5,029 CPU-s with all four faults caught, no
       bench over 630 CPU-s at one corner, and 15.6 minutes of wall time on
       8 cores. The same work took about 2 to 3 times the CPU time on the
       machine of the run at commit f3769ae, and scaled to it the run would
       take about 12,700 CPU-s, an estimate.
   * - DR30
     - Some known-answer tests cannot catch a ratio or trim slip. The margin
       tests run at N = 1, so a loop without its 1/N passes, the logic bench
       checks trims to one code (17 to 20 percent of the gain at codes 1 and
       2), the sweep counts locks outside the window without failing, and
       cold_start leaves out the band-moved start (2.852 against 2.564 us at
       tt), while a corner with no band-move case passes with a blank.
     - Minor
     - Fixed. cold_start is the worse of the plain and band-moved starts, and
       a run with no band-moved start fails; the scan of plants that force the
       move reaches down to slope cuts of 0.9, since at ss the deeper cuts
       left no start that calibrated. The logic bench checks the trim exactly
       against the rule from the logic's own counts. The margin tests hold
       known loops at N = 16 and 20, and the sweep fails on a lock outside
       the window.
     - cold_start on the model bench (with coldstart_plain_us and
       coldstart_band_move_us beside it) at every corner and crossing,
       logic_bench, and the ctest cases margin_known_n16, margin_known_n20,
       sim_sweep_outside_window, sim_band_left_out and those of the codes
       command, run by make check.
   * - DR31
     - Run 2's spur and static phase come from ten cycles after a start that is
       not yet in lock, and the fitted decks leave the header's load off pbias.
       The ss spur is -49.9 dBc at 0.15 fF and -69.3 dBc at 0.3 fF, a 19 dB
       swing from a small change of wire.
     - Minor
     - Fixed. Run 2 starts with DIV − REF near zero (its first reference
       edge leads the divider's by clk_ref's measured lead), runs four cycles
       of pre-roll and takes its figures from the last 32 cycles, the spur
       with a Hann window. The fitted decks and the pump, PFD and preset
       characterisation decks carry the ring's header on pbias
       (benches/header_load.sp). The doubled-wire miss of loop_correction was
       the ring's open band switch nodes, which took about 100 ns to settle
       after a start; with 100 kOhm holds they settle within about 15 ns
       (failure note "Loop correction at ss against a drifting transistor
       ring"), and make wireload CORNER=ff at commit 5899ccf gave 6.08 percent
       at 0.3 fF on the old loop bench's tie at N = 20 (datasheet section 11).
       The tie at N = 18 in the agree bench gave 5.79 percent at ff with
       doubled wire (signoff sim signoff/bobriq.toml agree --corner ff --at
       cwire=0.3e-15 at commit 2cd4e3b, schematic, the tie then taken
       without twins), with the other five agree rows met.
     - ref_spur, static_phase and power on the loop bench at every corner in
       the clean-clone CI run of datasheet section 15 (section 7).
   * - DR32
     - The ring's ISF from its waveform and from the charge kicks differ by 28
       percent (rms 0.119 against 0.153 at tt), and the jitter estimate takes
       the waveform's, the smaller.
     - Minor
     - Fixed in the estimate, not in the methods. The ring's phase noise is
       formed both ways, and each device's thermal and flicker part is taken
       from the kicks where it exceeds the waveform's by more than 10 percent.
       The failure note "Ring ISF from the waveform and from charge kicks 28%
       apart" explains the gap: the waveform's ISF treats each node as if it
       swung alone (about half of the gap), the held-state capacitance that
       normalises the kicks reads high on the rising edge (about a third),
       and kicks on p0 read the path through the header low. The two methods
       do not yet agree within 10 percent.
     - jitter and jitter_stretch on the model bench, which print both
       estimates, their ratio for each term and the share taken from the
       kicks (datasheet section 10), and the unit tests of the choice in make
       check.
   * - DR33
     - The records did not all stand. Nine failure notes named a folder on the
       machine, several files credited a run to a person, DR21's cover cited a
       PFD bench that nothing ran, the pending reason of bandwidth_low had no
       record behind it, datasheet section 11 labelled model and estimate rows
       as schematic, and some figures named no run.
     - Minor
     - Every failure note names the committed bench or make target that
       reproduces it, with its parameters, or says that none does now, and
       none of them or of the datasheet's sections names a machine folder or
       credits a run to a person. The test inputs and the model's README say
       that their figures were typed, not who typed them. The PFD reset bench
       runs as make pfd CORNER=C. The pending reason of bandwidth_low gives
       only what the runs show and names them. The doubled-wire tables give
       each row's source (schematic, model, estimate, or model and
       schematic), and their generator, benches/wireload_table.py, writes it.
       Figures without a run name one, or say that it was not recorded.
     - No test. The records are read against this finding at each landing.
       Not changed: the README's opening paragraph, which calls the
       subcircuits hand-written in the specification's sense of SPICE written
       as source rather than drawn.

5. Review of the scaled ring and the fast sign-off run
======================================================

The design with the scaled ring was read again with a clean-clone CI run of
it, and the model's ss case was solved from first principles. Of the findings
below, DR34 is fixed in the loop bench. The others have no fix in the design
yet, and DR36 belongs to the planned fractional-N mode.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR34
     - Run 1 ended at cycle 130 with the means of its last two ten-cycle
       blocks 1.9 ps apart at tt and 1.7 ps at ss, while at ss the edge error
       still drifted by 0.14 ps a cycle, so 1.38 ps over the last ten cycles
       passed with about 6 ps left to settle.
     - Serious
     - Fixed. Run 1 starts from the logic's preset (DR25) and ends, limited
       to 400 cycles, at the first cycle at which the means of its last three
       ten-cycle blocks lie within 0.5 ps of each other in turn, and prints
       that cycle. Two blocks alone met the rule at ff on either side of the
       error's swing, with 2 ps peak to peak left, so the third block was
       added.
     - lock_tt, lock and loop_settled on the loop bench at every corner, with
       run1_settled_cycle printed (datasheet section 7).
   * - DR35
     - The filter's resistors give as much jitter as the ring: 0.86 of the
       1.27 ps estimate at tt, R3 0.78 ps of it.
     - Minor
     - None yet. A lower R3 with C3 and C1 raised to hold the third pole, or
       a lower-impedance filter at the same loop gain, is the lever for the
       jitter's stretch row and the fractional mode.
     - jitter and jitter_stretch on the model bench, which print the filter's
       part. No run of a fix exists.
   * - DR36
     - The eight first-stage outputs of outbuf carry unequal loads (clock
       drivers, divbuf and nothing), so the octants that a phase selector
       would use are not evenly spaced.
     - Minor
     - None yet. In the fractional mode every first-stage output is to carry
       the same load.
     - None yet. The fractional mode and its frac_spur row are not built.
   * - DR37
     - The static phase error of about 20 ps at every corner had no recorded
       cause.
     - Minor
     - None yet in the design. The pump's charge at zero phase was measured
       with REF and DIV aligned: a fixed 1.35 fC less Icp times 11.4 ps on
       the pump of base 13, about 6 ps of phase at code 0 at tt (failure note
       "Pump charge at zero phase offsets the low codes"), and the idle
       preset ladder of the first design leaked 164 to 233 nA out of the
       filter at ss (failure note "Idle preset leaks into the filter at 125
       °C"). The PFD and pump transfer into the filter at each lock
       (benches/model/pfd.sp) gives a fixed UP charge of about 1.2 fC less
       the gain times 10 to 12.6 ps by which DN outlasts UP (failure note
       "Model's static phase short of the fitted loop's"). Run 2 now starts
       near lock and takes 32 cycles after a pre-roll (DR31), and its static
       phase fell from 11.8, 13.7 and 11.7 ps (tt, ss, ff, clean-clone CI
       run at commit 19debad) to 4.6, 6.5 and 7.5 ps (clean-clone CI run at
       commit 6aaa227), so most of the former figure was the start's -23 ps
       still decaying. Run 2's own UP and DN charge in lock and the input
       paths' delays have not been measured, so the cause is not recorded.
     - static_phase on the loop bench at every corner (datasheet section 7).
   * - DR38
     - The ring's header is sized as a switch, so the ring follows vdd
       directly, and no pushing figure exists.
     - Minor
     - None yet.
     - None yet. The ring bench prints no pushing figure.

6. Review of the fractional-N plan
==================================

The planned fractional-N mode was read with cycle models of the divider, the
filter and a dithered modulator. The mode is not built, so none of its rows
exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR39
     - A forward octant move retimed from the selector's output has a window
       that closes across corners, 0.3 ps at the plan's divider margin.
     - Serious
     - None in the design. The plan clocks each forward move from the falling
       edge of the incoming phase.
     - None yet. frac_divider_margin and frac_count are not built.
   * - DR40
     - A modulus of 15 through the OR extension, switched cycle by cycle,
       re-enters the fourth cell at an arbitrary phase and puts two DIV edges
       or none in one reference period.
     - Serious
     - None in the design. The plan keeps the chain at 16 to 20 and makes an
       octant count of -1 one move back in a cycle of N.
     - None yet. frac_count and frac_lock are not built.
   * - DR41
     - The spur budget has no room for the selector's own mismatch, and a
       spur row from the ring's octants alone would not see it.
     - Serious
     - None in the design. The plan puts the selector in the mismatch run,
       holds each path to about 0.2 ps and adds a FRAC word at the
       closed-loop peak.
     - None yet. frac_spur is not built.

7. Review of the documents
==========================

The README and datasheet were read against the make step FULL=1 runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR42
     - The documents called every row met, while the model's phase settling
       lies 46.5 percent from the whole transistor loop's at ss and 37.3 at
       ff.
     - Serious
     - Documents corrected. Cause not found.
     - make step FULL=1 (datasheet section 6).
