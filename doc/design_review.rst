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
     - The filter is built with these values (lf). The known-loop test of the
       margin calculation and the phase_margin row of the model bench do not
       exist yet.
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
     - tap8 is built in the divider. The logic bench case with the target on a
       band boundary and the model cold starts at ff do not exist yet.
   * - DR4
     - At ff and N = 16 the two-point difference was 5.4 counts, so the trim
       erred by up to 29 percent and the needed pump current lay above the top
       code.
     - Serious
     - Counts of fvco/8 at 0.25 and 0.75 of vdd, Icp = Iu (4 + trim) with
       Iu = 16.5 uA, a failed calibration under 6 counts, and a varactor C-V
       held flat over the middle half of the window.
     - The pump's trim range is built (cp). bandwidth_low at ff with N = 16
       and the logic case with a 5-count difference do not exist yet.
   * - DR5
     - A ratio step from 18 to 19 at ff (+5.6 percent) left the band, so the
       loop slipped and nothing was left to compare.
     - Serious
     - The 2.0 Cu swing of DR2, a preset band holding 4.5 and 4.75 GHz in the
       agree bench, and a RATIO write that recalibrates when the new target
       lies outside the band's measured span.
     - agree_ratio_peak and agree_ratio_settle, and a logic case with a RATIO
       write while locked, do not exist yet.
   * - DR6
     - A loop 1.1 percent fast slipped every 90 cycles with lock held, and a
       loop that could never lock restarted forever.
     - Serious
     - Lock after 64 clean samples, a single repeat drops it, and three
       restarts set calibration failed.
     - Logic bench cases at +1 and -1 percent and a case that cannot lock do
       not exist yet.
   * - DR7
     - A written band 0 at ff drives clk_div near 690 MHz.
     - Minor
     - clk_div is timed at 750 MHz and the fvco/8 counter clock at 1.5 GHz.
     - flow_setup does not exist yet.
   * - DR8
     - Bandwidth was undefined (open-loop crossover 7.2 MHz against a
       closed-loop -3 dB bandwidth of 13.4 MHz).
     - Minor
     - Bandwidth is the open-loop unity-gain frequency, and the closed-loop
       -3 dB bandwidth and peaking are printed beside it.
     - The known-loop test of DR1 does not exist yet.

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
       state and from a supply ramp at every corner. The same starts with
       mismatch seeds are pending.
   * - DR10
     - The restart count is never cleared, so the fourth loss of lock over a
       long life stops a healthy PLL with calibration failed. Clearing it on
       every lock instead lets a loop 0.5 percent off frequency restart
       forever.
     - Serious
     - The count is cleared only after lock has held for 4096 reference
       cycles.
     - Logic not built yet. Logic bench cases with four widely separated
       losses of lock and with a loop stuck 0.5 percent off frequency are
       pending.
   * - DR11
     - RATIO had no reset value, and a write during the band search either
       left the search aimed at the old target or waited for lock and then
       recalibrated, about 5.2 us in all.
     - Serious
     - RATIO resets to 16. An accepted write before lock restarts step 1 at
       once with the new ratio and does not count as a restart.
     - Logic not built yet. cold_start measured with RATIO written over the
       bus after reset is pending.
   * - DR12
     - At ss a loop trimmed to 1.2 of its target gain at N = 20 reaches about
       1.33 after a RATIO write to 18 that keeps band and trim, giving about
       48 degrees against 50.
     - Serious
     - A RATIO write that keeps the band recomputes the trim for the new N
       from the stored two-point difference.
     - Logic and model not built yet. RATIO writes in the bandwidth and
       phase-margin rows are pending.
   * - DR13
     - The cold-start budget counts step 3 once. Its repeat after a band move
       gives 924 cycles, 3.70 us against 3 us, and nominal runs may never take
       that path.
     - Serious
     - The repeat is replaced by one 40-cycle count at 0.50 vdd in the new
       band, with the measured slope scaled by the square of the frequency
       ratio, for 692 cycles in all.
     - Logic and model not built yet. A cold start that forces this path is
       pending.
