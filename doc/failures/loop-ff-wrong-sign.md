# Loop runs away at ff

The 50 ns loop run at ff (band 10, trim 2, DIV 199 ps early) drove vctrl from 0.37 V to 0.57 V within two reference cycles, so the ring ran at 5.35 GHz and the edge error grew by 263 ps every cycle. A deck of refbuf, pfd, cp and bias with two PULSE inputs showed the cause at ff. With the inputs 0 or 50 ps apart the pump delivered the expected charge (0.9 and 5.7 fC per cycle), but with 100 ps or more it delivered about 300 fC per cycle of the wrong sign. The output of the later input stayed high for the whole cycle, the earlier one stayed low and the reset node never rose. The same deck gives 9.45 fC for 100 ps at tt. The cause was the PFD's power-up state at -40 C, and the fix, a weak keeper on each flop's output node, is described in the failure note "PFD starts half set at ff". The same deck then gave charge of the right sign for every offset from -2 ns to +2 ns at ff, tt and ss.

Run: the 50 ns loop run and the two-input deck were not committed, and the PFD is fixed, so no committed target reproduces the run-away. The model bench's PFD and pump transfer (char_pfd, `signoff sim signoff/bobriq.toml model --corner ff`) gives the charge around zero phase at each corner, and the loop bench at ff (`make loop CORNER=ff N=20`) runs the loop.
