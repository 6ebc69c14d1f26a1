# PFD transfer deck stopped at node ref_in

The first PFD and pump transfer deck of the model bench stopped at tt with "Timestep too small" at node ref_in, 25.03 ns into the run, on the reference edge of the cycle at zero phase. The deck drives refbuf through 50 ohm with 20 ps edges and DIV through 50 ohm and a divbuf, with a 5 ps maximum step and the default trapezoidal integration. Cycles at other phases had passed, and a shorter deck with the same sources ran through.

The 50 ohm source and the input capacitance of refbuf form a pole far below a picosecond, and in that cycle the DIV source corners fell within a few picoseconds of the reference corners, so the step was cut at breakpoints close together on that stiff node. The trapezoidal rule rings on such a node once the step grows again, which is the failure met by the ring decks (ring transients stopped with a timestep error) and the loop at ff (design review DR19).

The deck now uses `xmu=0.4`, as the ring table and divider decks do, and the same run completes at tt in 38 CPU-s. At ff it still stopped at ref_in, 17.02 ns into the run, and with gear integration at 33.03 ns. At a 2.5 ps step it completed at ff in 77 CPU-s, so the PFD deck runs at 2.5 ps at ff and 5 ps elsewhere, and every deck of the model bench that stops on a timestep error is run once more at half its step, as the ring table does. The circuit is unchanged. Runs: the model bench at tt and ff (`signoff sim signoff/bobriq.toml model --corner tt`, and `--corner ff`), its char_pfd deck. The bench now runs that deck at 2.5 ps at ff, so no committed target reproduces the stop.
