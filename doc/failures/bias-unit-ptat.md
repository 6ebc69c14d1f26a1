# Pump unit current times R follows absolute temperature

Symptom: the beta-multiplier as first built gave a pump unit current times its resistor that rose with absolute temperature at every corner. The pump bench (benches/pump/pump.sp) with that bias cell, from the tree at commit 34e6cbd, gave the figures in the table below (schematic). The figure is the current of one pump mirror unit on pbias (pmos_slvt, l = 120 nm, 32 fins, drain at vdd/2) times Rs, 66.68 mV at tt and 25 °C.

| Case | At −40 °C (mV) | At 125 °C (mV) | Spread over −40 to 125 °C (%) |
|---|---|---|---|
| tt | 51.60 | 94.08 | 29.17 |
| ss | 51.51 | 92.89 | 28.66 |
| ff | 52.27 | 95.95 | 29.47 |
| ff, 0.665 V | 50.63 | 92.69 | 29.35 |
| ss, passives 0.8 | 62.16 | 108.09 | 26.97 |
| ff, passives 1.2 | 45.90 | 84.82 | 29.77 |

Against its own tt value at 25 °C the figure ran from −31% (ff with passives at 1.2, −40 °C) to +62% (ss with passives at 0.8, 125 °C). The pump current times R2 carries the same spread into the loop gain, which the trim does not see.

Cause: the core's devices sit near weak inversion, so the voltage across Rs is about n·kT/q·ln K, which goes with absolute temperature. With 2 µA a fin in its 8-fin diode the core was also partly in moderate inversion, so its voltage rose with its current. At tt and 25 °C, passives at 0.8 raised the figure by 9.7% and passives at 1.2 lowered it by 6.3%.

Fix: a CTAT leg, a PMOS gate-source voltage over a resistor Rc of the same kind as Rs, is summed with the core's PTAT current into the nbias diode, and pbias follows from one NMOS unit on nbias. The core runs at 6.4 µA with a ratio of 8 (16 and 128 fins), deep in weak inversion, so passives at 0.8 and 1.2 move the figure by +2.7% and −2.0%. The CTAT device (128 fins, 0.13 µA a fin) is biased by one unit from nbias, and Rs = 10.3 kΩ and Rc = 19 kΩ give 16.47 µA at tt and 25 °C. The pump bench gives the figures below for the built cell (schematic, signoff sim of the bench on the tree at commit 34e6cbd with the new bias cell and the pump deck added). The figure is 169.65 mV at tt and 25 °C.

| Case | At −40 °C (mV) | At 125 °C (mV) | Spread (%) | Largest deviation from tt at 25 °C (%) |
|---|---|---|---|---|
| tt | 172.58 | 171.18 | 1.13 | 1.73 |
| ss | 169.34 | 167.23 | 1.23 | 2.60 |
| ff | 176.47 | 175.72 | 1.00 | 4.02 |
| ff, 0.665 V | 170.50 | 169.15 | 1.09 | 1.68 |
| ss, passives 0.8 | 175.56 | 177.43 | 0.80 | 4.59 |
| ff, passives 1.2 | 171.09 | 167.11 | 1.99 | 3.09 |

The ss at −40 °C case sweeps the same process, supply and passives as ss, and gives the same figures.

## Attempts

Each attempt was judged on the spread over −40 to 125 °C and the largest deviation from the tt value at 25 °C, at tt, ss, ff and the three crossings above, in scratch decks of the bias cell, the pump and a unit probe, which were not committed.

1. The CTAT leg on the first core (8 and 32 fins at 16 µA), a 4-fin sense device at half the core current, Rc = 20 kΩ and half the core current copied into nbias. The spread was 11 to 13% and the unit was 24 µA at tt. At 2 µA a fin the sense device sat near moderate inversion, where its voltage falls slowly with temperature, so the leg could not take out the PTAT slope at a useful share. Dropped.
2. The same core with the sense device at 16 fins and one eighth of the core current (0.12 µA a fin). The spread fell to 4.7 to 7.1%, but the figure was 12% higher with passives at 0.8 than at the ss corner, because the core itself moved with its current. Dropped for a new core.
3. The core at 16 and 128 fins with Rs = 9.4 kΩ, a 1:1 PTAT copy, the sense device biased from the core and Rc = 20 kΩ. Passives at 0.8 and 1.2 now moved the figure by +2.7% and −1.9%, and the spread was 3.6 to 4.2%, with a minimum near 5 °C and a rise of 7% from 25 to 125 °C at tt. The sum of the PTAT and CTAT currents into nbias was flat within 1% (14.66 to 14.81 µA at tt), so the rise came from the mirrors between nbias and the unit. Their drains sit at different voltages (0.26 and 0.45 V on the nbias pair, about 0.25 and 0.35 V source-drain on the pbias pair), and their gain rose from 1.06 to 1.13 over the sweep. The start-up also failed at ff with passives at 1.2 (failure note "Bias start-up kick stays on at ff and -40 C with the low-current core"). Kept the core, and moved on to a CTAT weight set at the unit rather than at the sum.
4. The sense device biased from nbias (a flat current), with Rc swept. Rc = 14, 16 and 18 kΩ gave spreads of 4.9, 2.9 and 1.5% and deviations of 6.9, 4.6 and 5.7%. With the sense device biased from the core instead, the same values gave 3.6, 2.0 and 2.7% of spread and up to 8.0% of deviation. Kept the bias from nbias, then set Rs = 10.3 kΩ and Rc = 19 kΩ for 16.5 µA, and moved the sense bias to one unit on 128 fins at the same density to halve its mismatch. That is the built cell.

The built cell starts from a supply ramp of 10 µs at every process corner, at 0.665, 0.70 and 0.735 V, at −40, 25 and 125 °C and with passives at 0.8, 1.0 and 1.2 (45 cases, unit within 0.03% of its operating point 5 µs after the ramp), and from a ramp of 1 ns in the same 45 cases (within 0.02% after 200 ns). These start runs were scratch decks and were not committed. The pump bench repeats the 10 µs ramp at its corner (start_error_pct).

Run: the pump bench, `signoff sim signoff/bobriq.toml pump` at `--corner tt`, `ss`, `ff` and at the crossings of benches/crossings.sh (`make crossings`). The first cell is reproduced by that bench with spice/bias.sp from commit 34e6cbd. Attempts 1 to 3 were cells that were never committed, so no committed bench reproduces them.
