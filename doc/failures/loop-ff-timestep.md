# Whole loop stops at ff with a 4 ps step

The whole transistor loop at ff (0.735 V, -40 C, band 10, trim 2, pump off) stopped with "Timestep too small" within its first 0.7 ns. The node named in the log changed from run to run (ref_in, nbias), and so did the time (0.14 to 0.64 ns). The ring points of the loop bench's fit (ring_dut.sp with the top's wire loads, no pump or PFD) stopped the same way at 0.03 to 0.61 ns, each naming nbias. The runs of sections 1 and 2 are decks of the schematic that were not committed, 1.5 to 6 ns long, at ff and a 4 ps maximum step unless stated.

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

The fitted loop's deck left log_ref and log_div open as well. A 20 ns run of it at ff outside the bench, with the fit of a tt run, ran to its end, but in the first loop bench run at ff with the loads above, run 1 (fitted_settle) stopped at 69.42 ns on the rising reference edge of cycle 18, naming ref_in, after 148 CPU-s. The loop bench now adds the same two loads when it writes the fitted decks. They belong beside the cells in the fitted loop's deck, where they have not been moved yet.

## 4. Loop bench at ff

With the loads, every transient of the loop bench at ff runs to its end at a 4 ps step. The first complete run then failed in its measure of run 2, because the mark that ends the record of the cycles in lock was truncated to whole nanoseconds. With the first divider edge at 1.99 ns, the tenth reference edge in lock lost its half period of record. The mark is now rounded up.

The following table gives the figures of the last loop bench run at ff (`signoff sim`, two jobs, band 8, trim 1). They come from the schematic.

| Figure | Value | Limit | Row |
|---|---|---|---|
| lock_pp_ps | 3.718 ps | at most 2 | missed |
| static_phase_ps | 21.595 ps | at most 60 | met |
| spur_dbc | -60.109 dBc | at most -35 | met |
| power_mw | 1.2401 mW | at most 14 | met |
| miscounts | 0 | 0 | met |
| correction_err_pct | 6.86 % | at most 20 | met |
| cpu_s | 1356.2 s | | |

The lock figure comes from run 1 (the fitted ring around the transistor pump and filter, 100 cycles from 200 ps of error) and is an open fault of the loop at ff, not of the simulation. It was the same, 3.718 ps, in the run before the mark was fixed.

## 5. Related limit at tt

The fitted loop of the loop bench (transistor refbuf, PFD, pump, filter and bias, fitted ring) stops at an edge of the PFD's inputs with a maximum step of 8 ps or more, with or without the pump, and runs with 4 ps. Run 1 of the loop bench therefore keeps the 4 ps maximum step of the whole loop, although its ring gives only the divided edge.

## 6. Runs

The loop bench at ff (`make loop CORNER=ff N=20`) runs every transient with the loads. No committed bench leaves the outputs open, so none reproduces the stop, and the decks of sections 1 and 2 were not committed.
