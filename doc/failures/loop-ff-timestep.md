# Whole loop stops at ff with a 4 ps step

The whole transistor loop at ff (0.735 V, -40 C, band 10, trim 2, pump off) stopped with "Timestep too small" within its first 0.7 ns. The node named in the log changed from run to run (ref_in, nbias), and so did the time (0.14 to 0.64 ns). The ring points of the loop bench's fit (ring_dut.sp with the top's wire loads, no pump or PFD) stopped the same way at 0.03 to 0.61 ns, each naming nbias. All runs in this note are scratch decks of the schematic, 1.5 to 6 ns long, at ff and a 4 ps maximum step unless stated.

## 1. Changes that did not help

The first runs changed the solver, the step and the reference. The following table lists them for the whole loop.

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

## 2. Cause

The outputs of the serializer and logic input cells (ser_i to ser_qb, log_ref, log_div, log_tap) were left open in the testbenches. The kit's INVx4 carries no junction areas, so such an output holds only the cell's overlap and extracted capacitance, about 0.7 fF (small-signal, at ff and tt alike, smooth from -0.1 to 0.8 V). Against the on resistance of four 3-fin devices this is a pole well under a picosecond. The trapezoidal rule does not damp a pole that is far shorter than its step, so the open output rings from point to point. In the last saved points of a stopped ring point, ser_i swung -0.042, +0.036, -0.025, +0.019, -0.014 V on successive 4 ps steps while its input sat at vdd. When the next ring edge reaches a cell whose output still rings, the step collapses. The faster ff cards make the pole shorter still, which is the likely reason the tt cards run.

The named node does not locate the fault. With the bias cell moved to the end of the ring deck, the same run stopped at the same time (0.417 ns) naming xvco.vr instead of nbias. The following table gives the runs that located the cause, on the ring point at band 10 and vctrl 0.3675 V unless stated.

| Deck | Result |
|---|---|
| As in the loop bench | stops at 0.417 ns (nbias) |
| Serializer input cells removed, their 5 fF kept | runs its 1.5 ns |
| One serializer input cell kept (i, q, ib or qb) | stops at 1.44, 0.417 and 0.525 ns, ib runs 1.5 ns |
| 0.2 fF or 1 fF on each serializer output | runs its 1.5 ns |
| Lone INVx4 with an open output, 15 ps input edges through 200 Ohm | runs its 3 ns |
| 24 ring points (bands 0, 1, 2, 4, 7, 8, 10, 15 at vctrl 0.184, 0.368, 0.551 V), 2.5 ns | every one stops, at 0.025 to 1.31 ns |
| The same 24 points with 2.3 fF on each serializer output | every one runs its 2.5 ns |
| Whole loop, band 10, trim 2, pump on, reference edge at 0.5 ns | stops at 1.22 ns (ref_in) |
| The same with 2.3 fF on each of the seven outputs | runs its 2 ns |

The lone inverter shows that the open output alone is not enough, and that the stop needs the ring's edges arriving on a ringing output.

## 3. Fix

Every output of an input cell now carries its next stage, one INVx4 input, as 2.3 fF scaled by cscale (the pin capacitance of INVx4_ASAP7_75t_R in the TT Liberty of the flow's asap7 platform). The loads sit in the loop bench's device deck and in the ring deck, so the ring points of the fit and the ring bench see the same loads. No circuit of the IP, no option and no step was changed. The load moves the ring's frequency by less than 0.001 % (3.07156 and 3.07158 GHz at tt, band 10, vctrl 0.35 V, without and with it).

The fitted loop's deck (loop_fitted.sp) still leaves log_ref and log_div open. A 20 ns scratch run of it at ff with a 4 ps step ran to its end, so it was left as it is.

## 4. Loop bench at ff

The loop bench was run once at ff with the fix (`signoff sim`, two jobs). Its figures come from the schematic.

RESULTS_PENDING

## 5. Related limit at tt

The fitted loop of the loop bench (transistor refbuf, PFD, pump, filter and bias, fitted ring) stops at an edge of the PFD's inputs with a maximum step of 8 ps or more, with or without the pump, and runs with 4 ps. Run 1 of the loop bench therefore keeps the 4 ps maximum step of the whole loop, although its ring gives only the divided edge.
