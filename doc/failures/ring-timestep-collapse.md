# Ring transients stopped with a timestep error

Symptom: ring runs stopped with "Timestep too small", blamed on the bias node nbias or the header drain, whenever band 7 or above was set and the maximum step was 3 to 8 ps, depending on the corner. The same runs passed at half the step. A run of the whole ring with the divider also failed its operating point with a singular matrix on the divider's dynamic nodes.

Cause: with the bias cell replaced by ideal sources the error moved to the header drain, so the bias cell is not the cause. An on switch and the small capacitance of its own node form a sub-picosecond pole, which the trapezoidal rule handles badly with long steps, and xmu from 0.2 to 0.4 did not cure it. Open band switch nodes rode the ring swing down to about -0.36 V, where the switches conduct backwards, which made the worst cases worse. The divider's dynamic nodes have no DC path while the ring is held by `.ic`.

Fix: open switch nodes are held near vdd by 1 MOhm resistors, the benches run with `xmu=0.4` and `rshunt=1e10`, the step is held under a corner cap (4 ps at ss, 3 ps at tt, 2 ps at ff), and a point is rerun at half the step after a timestep error, at most twice. A point that still fails fails the bench.

Run: ring runs at ff (band 15 at both window ends, band 0 at the top) and ss (band 8), in decks that were not committed. No committed bench runs the ring without the fixes. The ring bench (`make ring CORNER=ff`) runs the decks with them and reruns a point at half its step after a timestep error.

Later finding: at ff the open outputs of the serializer input cells also stopped ring runs at a 4 ps step, in every band, because the trapezoidal rule rings on their sub-picosecond pole (see the failure note "Whole loop stops at ff with a 4 ps step"). The ring deck now loads each of them with one INVx4 input. The ring bench keeps xmu=0.4 and its corner caps, and whether the load lets them be relaxed was not tried.
