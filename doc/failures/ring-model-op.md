# Behavioural ring operating point

With the transistor PFD and pump in the loop, the operating point failed after gmin and source stepping. The ring model's phase node is a 1 F integrator with a 1e15 Ohm leak, so any offset of vctrl from v0 during the stepping put the node at teravolts. The integrator current is now multiplied by u(time), so the operating point holds the phase at zero. Source stepping alone then still failed with the XSPICE divider in the circuit, so the pump swap run starts from the node voltages of a separate operating point with uic. Both were seen in runs of the pump swap deck at tt, which was not committed. No make target or sign-off bench runs the behavioural ring (benches/behavioural) now, so no committed target reproduces them.
