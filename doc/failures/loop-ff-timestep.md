# Whole loop stops at ff with a 4 ps step

The whole transistor loop at ff (0.735 V, -40 C, band 10, trim 2, pump off) stops with "Timestep too small" within its first 0.7 ns. The node named in the log changes from run to run (ref_in, nbias), and so does the time (0.14 to 0.64 ns), so the name does not locate the fault. In the runs whose last steps were saved, the serializer input cell on clk_ib was switching when the step collapsed. All runs below were 2 to 6 ns scratch decks of the loop's start state.

| Change | Result |
|---|---|
| None (band 10, 4 ps) | stops at 0.542 ns |
| Band 0 | stops at 0.382 ns |
| 3 ps maximum step | stops at 0.493 ns |
| method=gear | stops at 0.323 ns |
| xmu=0.4 | stops at 0.586 ns |
| KLU, or pivtol and pivrel | stops at 0.542 ns |
| gmin, abstol, chgtol, reltol 1e-4 or itl4 changed | stops between 0.24 and 0.64 ns |
| 20 or 100 fF on ref_in | stops at 0.642 and 0.542 ns |
| Reference with breakpoints around its edges | stops at 0.138 ns |
| Schematic INVx4 from the kit's CDL in place of the extracted cell | stops at 0.238 ns |
| PFD on the tt model cards | stops at 0.138 ns |
| ff model cards at 25 C | stops at 0.31 ns |
| tt model cards at -40 C | runs its 2 ns |

The fault follows the ff model cards, not the temperature, the reference edge, the PFD or the extracted kit cells. The ring points of the loop bench's fit fail the same way at ff: the ring with its buffers, divider and bias (ring_dut.sp with the top's wire loads, no pump or PFD) stopped at 0.03 to 0.61 ns in bands 0, 1, 2, 4 and 8 at vctrl 0.3675 V, each naming nbias. The ring bench meets this limit with xmu=0.4 and a 2 ps step at ff (see the failure note "Ring transients stopped with a timestep error"), which would double the cost of every loop run at ff. The cause inside the ring is not found yet, and the loop rows at ff stay open until the reworked ring is merged and run at 4 ps.

A related limit was found at tt. The fitted loop of the loop bench (transistor refbuf, PFD, pump, filter and bias, fitted ring) stops at an edge of the PFD's inputs with a maximum step of 8 ps or more, with or without the pump, and runs with 4 ps. Run 1 of the loop bench therefore keeps the 4 ps maximum step of the whole loop, although its ring gives only the divided edge.
