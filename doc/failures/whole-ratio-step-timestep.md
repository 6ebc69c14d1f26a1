# Whole ratio step stops on a timestep at the REF fall

Symptom: the first `make step FULL=1 N=18 CORNER=C JOBS=3` runs (commit 1118789, schematic) stopped in the whole transistor loop's ratio run at all three corners with "Timestep too small" (timestep 5e-24 s), naming the branch of the cp_en source at tt and ff and that of the preset source at ss. Each stop came at the falling edge of the reference that followed the RATIO write, 53.30 to 53.37 ns into the run, about 2 ns after the ratio bits changed. The unstepped twin and the phase step run, whose codes do not change, ran their whole records at every corner.

Cause: the ratio bits were changed 30 ps after the start of the reference source's edge, 7 ps after clk_ref crosses mid-supply at tt, so that the divider's modulus moved while the PFD and the logic inputs were still switching on the same edge. The stop was not traced further than the timing of the change: in copies of the tt ratio deck cut at 56 ns, the run stopped at 30 ps whether the options gave trapezoidal or Gear integration, and ran through with the change at 80 ps, 200 ps or 1 ns after the edge's start.

Fix: the bits change 100 ps after the start of the reference edge, which is where the logic's output flop would change them: clk_ref at about 23 ps and a flop's clock-to-output after it. Copies of the tt, ss and ff ratio decks with that timing, cut at 58 ns, ran through the falling edge at every corner, and `make step FULL=1` was run again with it.

Run: `make step FULL=1 N=18 CORNER=tt JOBS=3` (and ss and ff) at commit 1118789 stops as above; the copies of its full_ratio.sp deck with other timings were not committed.
