# Varactor slope concentrated in the lower half of the window

Symptom: with one 48-fin SLVT MOS capacitor per node (gate on the node, channel on vctrl, l = 120 nm), the local slope of band 4 at tt was 1.41 times the secant from 0.25 to 0.75 of vdd at 0.25 V and 0.52 times at 0.45 V, so the slope error over the middle half of the window was 48%. The mean slope over the lower half of the window was 3.91 GHz/V against 1.59 GHz/V over the upper half. At ss band 1 gave 4.13 against 2.23 GHz/V and a slope error of 31%.

Cause: the device inverts while the node is more than about 0.19 V (its threshold) above vctrl. A slow vctrl ramp from −0.35 to 0.75 V showed a slope that rises slowly to a peak at 0.27 V and falls to zero by 0.55 V. In the upper half of the window the device only inverts in the top of the node swing, where extra charge delays the next stage little. Threshold flavours cannot fix this on their own, because LVT, RVT and SRAM devices sit 0.06, 0.11 and 0.19 V above SLVT (gate capacitance at 1 GHz against gate voltage, tt) and move the peak further down.

Fix: part of the capacitance is moved onto a control node that sits a fixed offset below vctrl, which moves its slope up the window (failure notes "Offset-gate varactors flat but too heavy on vctrl" and "Follower-shifted varactors out of balance").

Run: ramps of vctrl over 16 and 24 ns at tt (band 4) and ss (band 1) with the ring, its buffers, divbuf and the first divider cell, in decks that were not committed. The single-device varactor is not in the design, so no committed bench reproduces it. The ring bench (`make ring CORNER=C`) gives the slope error of the built ring (tuning_flatness).
