# Bias start-up kick stays on at ff and -40 C with the low-current core

Symptom: with the core moved to 16 and 128 fins at about 5 µA (attempt 3 of the failure note "Pump unit current times R follows absolute temperature"), the pump unit current times Rs at ff, 0.735 V and passives at 1.2 rose by 11% from 25 to −40 °C, where every other case of the sweep changed by less than 2%. The start-up sense node sat at 0.40 V at −40 °C in that case.

Cause: the start-up circuit was kept from the first cell. Its sense node is pulled up by a one-fin RVT PMOS of 400 nm, which carries 2 to 6 µA over the corners and 5.5 µA at ff and −40 °C, and pulled down by a 4-fin, 20 nm NMOS on the core's diode node. The new core runs at about 5 µA with its diode node near 0.20 V instead of 0.27 V, so the pull-down lost and the kick device kept injecting current from pcore into ncore. A pull-down copied from the core's diode (16 fins at 60 nm) was tried next and still left the sense node at 0.40 V at −40 °C in the same case, with the figure 1.3% above its value with the fix, because it carries only the core current.

Fix: the pull-down takes its gate from nbias and is one unit (8 fins at 60 nm), so it can sink a whole unit (13 to 22 µA over the corners) once the output runs. The sense node now sits at 7 to 24 mV at tt, ss, ff and the three crossings of the sweep (ss with passives at 0.8, ff with passives at 1.2, ff at 0.665 V) at −40, 35 and 125 °C, and the unit current is within 0.03% of its operating point 5 µs after a 10 µs supply ramp in all 45 cases of that grid. With nbias at 0 V the pull-down is off, so the kick still acts whenever the output is off.

Run: operating points and temperature sweeps of the bias cell with the pump and a unit probe, in scratch decks that were not committed, and no committed bench reproduces the failing start-up. The pump bench (benches/pump/pump.sp) gives the built cell's figures over temperature (iu_r_temp_spread_pct, iu_r_dev_pct) and after a supply ramp (start_error_pct) at each corner, and the ring bench starts the bias cell with the ring from a 1 ns supply ramp (ring_start).
