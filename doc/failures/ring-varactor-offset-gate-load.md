# Offset-gate varactors flat but too heavy on vctrl

Symptom: the MOS capacitors were given a gate node of their own, coupled to the ring node by 50 to 60 fF and biased through 100 kΩ from a divider tap, which shifts their slope up the window by about the tap's offset from the node's mean. One SLVT device alone (48 fins, tap at 0.70 and 0.79 of vdd) left a slope error of 16% and 33% at tt, band 4, and shifting its measured profile to the best tap still left about 8%, because its flat top is only about 0.16 V wide. Three devices (an SRAM and an SLVT device on the coupled gate with the tap at 0.86 of vdd, and an SRAM device on the node) reached 4.7% at tt (band 4), 2.9% at ss (band 1) and 4.6% at ff (band 12), after attempts at 11.9%, 11.4%, 10.9%, 7.1% and 5.2% that gave the centre device too much weight. But the load on vctrl at mid window rose from 52 fF to 90 fF at tt, which would take the filter's C3 to about 137 fF against its limit of C1/10 = 100 fF. The coupled gate also swung to about 0.9 V.

Cause: a MOS capacitor loads vctrl by its gate capacitance times the share of the cycle in which it is inverted. A device that adds slope in the upper half of the window is inverted for about half the cycle at mid window, so every flat set of devices on vctrl draws more charge from it than the single device that it replaces. The tuning range stayed the same while the fin count went from 48 to 88 per node.

Fix: the capacitors that shape the upper part of the curve take their channel from a source follower of vctrl instead of from vctrl itself, so they no longer load the filter (failure note "Follower-shifted varactors out of balance").

Run: vctrl ramps over 16 ns at tt, ss and ff, with the vctrl charge integrated over whole ring periods, in decks that were not committed. The offset-gate versions are not in the design, so no committed bench reproduces them.
