# Divider deck operating point failed at ff

At ff the first divider deck of the bench (band 8 at the window top, ratio 16) stopped with "Transient op failed, timestep too small". ngspice reported a singular matrix at a device node of the modulus flop in the first cell, and gmin and source stepping both failed. The same deck passed at tt and ss.

The TSPC nodes have no DC path while the clock is held, and the in-cell initial state alone did not give ngspice a solvable matrix at -40 C. Changing vctrl, moving the ring back onto vdd, raising gmin or the iteration limits did not help.

The deck now uses `.options method=trap xmu=0.4 rshunt=1e10`, the options of the ring table decks, and the operating point then converges through dynamic gmin stepping. The 1e10 ohm shunt holds a 1 fF node for about 10 us, far longer than a clock phase. The chain started on its own from all three fixed states tried at tt (all nodes at 0 V and two mixed states), so the initial state remains an operating-point aid.

The divider bench at ff (`make divider CORNER=ff`) runs the deck with these options. No committed bench runs it without them, so none reproduces the failure.
