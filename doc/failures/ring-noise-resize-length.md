# Ring at twice the length leaves no 5.0 GHz band at ss

Flicker noise falls with gate area, so the main and cross-coupled inverters of a copy of the ring, which was not committed, were drawn at twice the minimum length (40 nm) with their fin counts kept. The header, band bank and varactors were left as drawn.

At ss, band 0 then reaches only 4.22 GHz at the window top (vctrl 0.515 V) against the 5.25 GHz target, and 6.44 GHz as drawn. No band holds 5.0 GHz at mid control, so the noise bench stopped at its band search and no phase noise was estimated.

No change was made to the ring. The ring's term at ss is 2.05 ps as drawn (bench noise, an estimate), under the 2.5 ps that calls for a resize.

Run: one ring table point (band 0 at 0.515 V) and the noise bench at ss on that copy. No committed netlist or bench reproduces it. The model bench's jitter estimate at ss (`signoff sim signoff/bobriq.toml model --corner ss`) gives the ring term of the ring as drawn.
