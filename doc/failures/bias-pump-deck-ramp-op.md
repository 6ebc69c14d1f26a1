# Pump bench start-up run fails its operating point at ss and -40 C

Symptom: the pump bench at the ss_cold crossing (`signoff sim` of the bench `pump` with `--corner ss --at temp=-40`) stopped in its supply-ramp run with "Transient op failed, timestep too small" after gmin and source stepping had failed, so its start-up measures failed and the run gave no figures. The same deck ran at tt, ss, ff and the other crossings.

Cause: the ramp run solves its operating point at time 0 with the supply at 0 V. The sources that hold the pump's output and the unit probe's drain at mid window kept their DC value of vdd/2, so 0.33 V was forced onto the drains of an unpowered pump and probe, and ngspice found no solution at −40 °C.

Fix: both sources ramp with the supply (0 to vdd/2 over the same 10 µs), so the run starts from a state with every node at 0 V, as a real power-up does. The deck then ran at every corner and crossing.

Run: `signoff sim` of the pump bench at `--corner ss --at temp=-40`. The failing deck was not committed, so no committed bench reproduces the failure.
