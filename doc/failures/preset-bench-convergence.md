# Preset bench operating points and time step

The preset bench takes the settled voltage of every code 14 to 50 from an operating point. With `rshunt=1e12` and each point started from the previous one, the point for code 32 converged loosely at tt, with the enable node at 0.703 V and the filter 2.2 mV high, and the same point failed outright at ff with passives at 1.2 after gmin and source stepping. Tighter tolerances made other codes fail. Every point now starts from a reset with `rshunt=1e10`, which changes a held code by nanovolts, and only the idle points, where the shunt would add to the measured leakage, lower it to 1e12.

With a 50 ps maximum step the transient stopped with "Timestep too small" at ff about 0.3 ns after release, when the bit drivers switch. The bench now runs with a 20 ps maximum step, and each logic output drives 5 fF of route, which also removed the stop. The bench costs 26 to 33 CPU-s at a corner or crossing.

Run: the preset bench, benches/preset/preset.sp, by `signoff sim signoff/bobriq.toml preset --corner tt` and `--corner ff --at rscale=1.2 --at cscale=1.2`. The deck with the earlier options was not committed, so no committed file reproduces either failure.
