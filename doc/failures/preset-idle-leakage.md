# Idle preset leaks into the filter at 125 °C

In lock the idle preset must leak less than about 15 nA into the filter, which is 1 ps of static phase error at the least pump current (13 units, with resistors 20% high). The four-resistor ladder leaked 164 to 233 nA out of the filter at ss (125 °C) over the control window, and 48 to 93 nA at ff, 125 °C and 0.665 V. Its idle taps were meant to sit at mid-rail on two 1 MΩ resistors, but the off-current of the 384-fin SLVT head switch outweighs them and lifts the whole ladder to 0.625 V. The three 256-fin PMOS switches then see only 40 mV of reverse gate bias and pass about 77 nA each. At tt and at ff, −40 °C the ladder leaked under 5 nA.

The 6-bit DAC parks differently. Code 0 holds its output at 0 V, so the PMOS switch is off by the distance of the lock voltage from vdd, and a small PMOS holds the middle node of the NMOS pair at vdd, so the filter-side NMOS is off by the lock voltage itself. In the first sizing (1024 NMOS fins and 768 PMOS fins at 20 nm) the leakage reached 21 nA at ff, 125 °C and 0.665 V at the top of the window. With 40 nm length on the same fins it was 10 nA, of which 6.1 nA was the PMOS's subthreshold current and 3.5 nA the gate-induced leakage of the filter-side NMOS, which grows with the lock voltage and is there at −40 °C as well. The filter-side devices now have 40 nm length and 768 and 512 fins. The worst leakage at any corner or crossing is 7.1 nA, at ff, 125 °C and 0.665 V.

Run: the preset bench, benches/preset/preset.sp, figure leak_na, by `signoff sim signoff/bobriq.toml preset` at the three corners and at ff with `--at temp=125 --at vdd=0.665`. The ladder's figures come from operating points of the earlier lf.sp with cp held by a source, which were not committed. Its ports differ from the present ones, so no committed bench reproduces them.
