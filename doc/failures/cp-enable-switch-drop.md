# Pump reference starved by its enable switch at high bias current

Symptom: with a 4-fin enable switch in series with the pump's reference unit, the pump current per unit at mid window fell to 0.966 to 0.981 of the bias diode's current at ss with resistors and capacitors at 0.8, against 1.025 to 1.073 at the other corners and crossings (the pump as first built, Icp = 16.5 uA x (4 + trim)). The redesigned pump with the same switch showed the same dip, 0.3215 to 0.3244 against 0.3412 to 0.3573 of the bias diode's current per third of a unit.

Cause: the enable switch is a PMOS whose source is the reference unit's drain, so its gate drive is only that drain voltage, about 0.3 to 0.45 V. At the 31.5 uA that the beta-multiplier gives at that crossing, 4 fins dropped 150 mV, which left the reference unit with 0.23 V across it against the bias diode's 0.28 V. The other corners run at 9 to 26 uA and lost less.

Fix: the switch has 16 fins. It drops 12 to 46 mV over the corners and crossings, and the reference unit now carries 1.020 to 1.057 times the bias diode's current at every one of them, 1.020 at the crossing above.

Run: static current sweeps of the pump on the beta-multiplier without the CTAT leg, at tt, ss, ff and the four crossings, schematic, in decks that were not committed. No committed bench reproduces the 4-fin switch. The model bench's pump sweep at the crossing (`signoff sim signoff/bobriq.toml model --corner ss --at rscale=0.8 --at cscale=0.8`, the pump lines of its model.char) gives the current of the built pump on every code over the window.
