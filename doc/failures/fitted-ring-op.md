# Fitted ring operating point

The first runs of the fitted loop (transistor refbuf, PFD, pump, filter and bias around ring_div_model.sp) stopped at the operating point, at tt and at ff, with every node voltage NaN after gmin and source stepping. Two faults of the model were found in decks at tt that were not committed.

- ngspice gives u(0) = 0.5, so the integrator current was half on at the operating point and the 1e15 Ohm leak put the phase node at 5e22 V. The current is now multiplied by u(time - 1f), which is 0 at the operating point and costs 1e-7 of a cycle.
- The divided edge was drawn as v(vdd,vss) times a tanh of a sine. With that factor the operating point ended in NaN, and with the constant 0.7 it converged. The swing is now a parameter set to vdd.

With both changes the operating point converges by source stepping.

A third fault showed in the first ss sign-off run of the loop bench. The fitted DIV was high at the operating point, with its first rising edge at 3 ns, and at ss the pump pulled vctrl from 0.355 V to 0.263 V before the first reference edge. Run 1 then swung to +536 ps and the step run lost lock. At tt the same start held vctrl at 0.350 V. The fitted DIV now starts low and rises first at 1.2 ns, as the transistor divider starts low. The same u(time) factor in ring_model.sp of the first behavioural loop also gives half the current at the operating point, which is harmless there because its current is zero at the start voltage.

The fitted loop runs inside the loop bench (`make loop CORNER=ss N=20`, and at tt and ff) with all three fixes. No committed bench runs the model without them, so none reproduces the failures.
