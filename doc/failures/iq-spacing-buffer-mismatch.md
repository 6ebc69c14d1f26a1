# I/Q spacing misses 3 deg at ss on the first-stage buffers

Symptom: the ring bench's mismatch part (30 seeds of DELVTRAND, σ 15 mV for one fin over the root of the fin count, at the 5.0 GHz point, untrimmed) gave a worst quadrant error of 4.08 deg at ss, 3.75 deg at tt and 3.39 deg at ff, against 3.0. Seed 4 made all three, in the q to ib quadrant. At ss the next worst seeds gave 2.54 and 2.45 deg, and the rms of all 120 quadrant errors was 1.12 deg. Without mismatch the spacing is within 0.25 deg of 90.

Cause: a least-squares fit of the 120 quadrant errors on the draws of each device group, taken along the path of every rising clock edge, explains 68% of their variance. The first-stage NMOS of outbuf (Nfn, 8 fins, σ 5.3 mV) gives 0.12 deg per mV and 0.83 deg rms, and the clock driver PMOS (Ndp, 16 fins) 0.076 deg per mV and 0.34 deg rms. Every ring device group gives 0.15 deg rms or less at ss (0.17 at ff). A rising clock edge is timed by Nfn pulling its first-stage output down, then by Ndp pulling the clock up, so these two devices set most of its spread. In seed 4 Nfn_p2 drew +8.5 mV and Nfn_n0 −13.9 mV (2.6 σ), which moves q early and ib late.

Fix: the ring and outbuf were scaled together by four in fins and capacitors. Every ring inverter, bank capacitor and switch, varactor, the follower with its resistor and capacitor, and every first-stage inverter and clock driver of outbuf are four times their first size, so each draw's σ halves while the ratio of every load to its drive, and with it the frequency, Kvco and band map, stays where it was. C3 was cut to hold the load on vctrl. The ring's header and bias mirror were resized at the same time (failure note "Slow mismatch seeds read as start failures at ff with passives at 1.2"), which starves the ring less, so the whole ring runs 3 to 8% faster. The table below gives the ring bench before and after, from the schematic.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Worst quadrant error, 30 seeds (deg) | 3.75 | 2.00 | 4.08 | 1.81 | 3.39 | 1.61 |
| Rms of the 120 quadrant errors (deg) | 1.01 | 0.56 | 1.12 | 0.50 | 0.95 | 0.43 |
| Seed and quadrant of the worst | 4, q to ib | 4, q to ib | 4, q to ib | 4, q to ib | 4, q to ib | 4, q to ib |
| Band and vctrl for 5.0 GHz | 3, 0.2937 V | 4, 0.3699 V | 1, 0.4235 V | 1, 0.3199 V | 9, 0.3929 V | 9, 0.3418 V |
| Fastest band at the window top (GHz) | 8.354 | 8.896 | 6.170 | 6.674 | 11.05 | 11.51 |
| Least band overlap (% of step) | 151.6 | 149.0 | 39.27 | 37.65 | 397.3 | 393.3 |
| Worst local slope against the secant (%) | 2.69 | 3.48 | 5.68 | 5.33 | 4.10 | 4.56 |
| Ring load on vctrl at mid window (fF) | 12.6 | 50.0 | 12.7 | 50.7 | 12.7 | 51.5 |
| Ring supply current (uA) | 866 | 3,710 | 616 | 2,618 | 1,238 | 5,382 |

The rms fell by 0.45 to 0.55 of its value and the worst seed by 0.44 to 0.53, as halved offsets would give. Seed 4 is still the worst at every corner, in the same quadrant, and at tt it sits at the 2.0 deg aimed at, 1.0 deg inside the limit. The "before" figures are from the clean-clone CI run at commit 0c7b7e3 and the "after" figures from `signoff sim signoff/bobriq.toml ring --corner C` with RING_JOBS=3 at commit cb75a32 (237, 209 and 260 CPU-s at tt, ss and ff). The CI run of the release gives the figures that the datasheet holds.

## Attempts in outbuf alone

None of the attempts below met the row, and each kept the ring's load as it was. Separate runs of the same 30 seeds at ss, in the same band and at the same vctrl, measured two resizes of outbuf. With the first stage at 24 fins (NMOS and PMOS) the worst error fell to 2.55 deg and the rms to 0.82 deg, but the heavier load on the ring nodes took the ring from 5.00 to 4.51 GHz. Doubling the drivers to 32 fins as well gave 2.68 deg, probably because their larger gate slows the first stage's output and undoes their own gain. A timing spread in degrees grows with frequency, so 24 fins would give about 2.8 deg at 5.0 GHz (an estimate scaled from 4.51 GHz), which leaves no margin. By the same scaling the first stage would need about 32 fins, with the band and vctrl for 5.0 GHz found again, and the extra ring load must then be checked against range, overlap, flatness and start-up at every corner and against the loop and noise benches. Cross-coupled inverters between the complementary first-stage outputs (fp0 with fn0, fp2 with fn2) were tried afterwards and are given below.

Run: `make ring CORNER=C` at tt, ss and ff gives the figures after the fix, and the same command at commit 0c7b7e3 reproduces the miss. The fit was done on the bench's iq_seeds.txt and seed draws by a script that was not committed, and the resizes ran in decks that were not committed, so no committed bench reproduces them.

## Attempts without loading the ring

Nine versions of outbuf were run at ss in decks outside the bench, none of which reached the 2.5 deg aimed at, so outbuf was left as it was. Each run used the ring bench's mismatch part as it stands (the seeded netlist from bobriq-measure mismatch at σ 15 mV, seeds 1 to 30, the latched start in band 1 at 0.4235 V, a 4 ps step, five cycles from 0.6 ns). A device that a version adds draws its own offset, and every device already in outbuf keeps its seed's normal draw, scaled to its new fin count. A run without mismatch in the same deck gives the nominal frequency and the mean supply currents from 0.6 ns to the end.

The table below gives the figures of each version at ss, from the schematic. In every version the worst seed is seed 4 in the q to ib quadrant. The ring current is the current through Vring, and the total is the current from vdd (ring, bias, outbuf and the divider input).

| Version | Worst (deg) | Rms (deg) | Nominal f (GHz) | Ring (uA) | Total vdd (uA) |
|---|---|---|---|---|---|
| As designed (8-fin first stages) | 4.08 | 1.12 | 5.0051 | 627.9 | 862.8 |
| 4-fin cross-coupled inverters on the four first-stage pairs | 3.39 | 1.10 | 5.0171 | 628.8 | 909.8 |
| The same and 4-fin cross-coupled inverters on the two clock pairs | 3.29 | 1.09 | 5.0169 | 628.8 | 932.6 |
| 8-fin cross-coupled inverters on the first-stage and clock pairs | 3.68 | 1.34 | 5.0275 | 629.2 | 1019.3 |
| First stage in lvt, NMOS and PMOS | 3.52 | 0.97 | 4.9749 | 627.3 | 870.8 |
| First-stage NMOS in lvt | 3.50 | 0.99 | 4.9878 | 627.5 | 865.6 |
| 14 fins on p0, n0, p2, n2 and 2 fins on p1, n1, p3, n3 | 3.22 | 0.93 | 5.0068 | 628.1 | 863.3 |
| The same and 8-fin cross-coupled inverters on fp0/fn0 and fp2/fn2 | 2.93 | 0.97 | 5.0181 | 628.9 | 910.5 |
| 18 fins on p0, n0, p2, n2 and 2 fins on p1, n1, p3, n3 | 2.92 | 0.88 | 4.9401 | 628.3 | 865.0 |

Cross-coupling helps little because the added inverters bring their own offsets onto the same nodes. At 4 fins they take the worst seed down by about 0.7 deg and leave the rms where it was, and at 8 fins on both stages they make the rms worse (1.34 deg) while raising the supply current by 18%. Low-threshold first stages lower the rms to 0.97 deg, since a larger overdrive makes the edge less sensitive to an offset, but the worst seed stays at 3.5 deg.

Moving first-stage fins from the odd ring nodes to the even ones keeps the ring where it is. The spacing from p0 to p2 spans the delays into p1 and p2, and the spacing from p2 to n0 spans the delays into p3 and n0, so loads that alternate between odd and even nodes leave the quadrants equal. At 14 and 2 fins the ring carries the same 128 fins of first-stage gates as before and runs within 0.03% of its frequency, and the tap inverter (2 fins) still drives divbuf, whose input has 2 fins. At 18 and 2 fins the ring carries 160 fins and runs 1.3% slow. Going from 14 to 18 fins lowered the rms only from 0.93 to 0.88 deg. A fit of the variance as a/fins + b through these two versions gives b = 0.50 deg² (an estimate from two points), so about 0.7 deg rms comes from devices other than the clock-path first stages (the drivers, the ring and the rest). With the worst of 30 seeds near 3.3 times the rms, that floor alone gives about 2.3 deg, so no first-stage size reaches 2.5 deg at ss, and the drivers must be dealt with too.

The two best versions were then run at tt (band 3, 0.2937 V) and ff (band 9, 0.3929 V) in the same decks. The table below gives their figures, from the schematic.

| Version | tt worst (deg) | tt rms (deg) | tt nominal f (GHz) | ff worst (deg) | ff rms (deg) | ff nominal f (GHz) |
|---|---|---|---|---|---|---|
| 14 and 2 fins with 8-fin cross-coupled first-stage pairs | 2.58 | 0.86 | 5.0095 | 2.28 | 0.83 | 5.0111 |
| 18 and 2 fins | 2.74 | 0.81 | 4.9522 | 2.45 | 0.76 | 4.9591 |

Neither version was run through the whole ring bench or through the divider bench, and neither was run without change at tt or ff for a nominal reference in these decks. The most promising for further work are 14 and 2 fins with or without cross-coupling, together with a driver stage whose offsets are averaged or reduced, which must then be checked for range, overlap, flatness and start-up at every corner.

Run: decks of the ring bench's mismatch part with each version written in, at ss and, for the two best versions, at tt and ff, from a netlist of the ring bench's cells at commit ce148d2. The decks and the scripts that wrote the versions were not committed, so no committed bench reproduces the table.

## The best version in the ring bench

The version with 14 fins on the first stages of p0, n0, p2 and n2, 2 fins on those of p1, n1, p3 and n3 (the tap inverter included) and 8-fin cross-coupled inverters between fp0 and fn0 and between fp2 and fn2 was put into outbuf and run through the ring bench at ss. It missed the row with 3.17 deg, so it is a twelfth attempt and not a fix, and outbuf was returned to its first design. It has not been run at tt or ff, nor through the divider bench. Note that its 2-fin first stages fall below the 8 fins on every first-buffer device that the budgets of the architecture ask for (BOBRIQ architecture, Section 6).

The table below compares the version deck with the ring bench at ss, both from the schematic.

| Figure | Version deck | Ring bench |
|---|---|---|
| Band and vctrl for 5.0 GHz | 1, 0.4235 V | 1, 0.4185 V |
| Worst quadrant error, 30 seeds (deg) | 2.93 | 3.17 |
| Seed and quadrant of the worst | 4, q to ib | 4, q to ib |
| Rms of the 120 quadrant errors (deg) | 0.97 | 1.04 |
| Frequency over the seeds (GHz) | 4.983 to 5.042 | 4.970 to 5.029 |

The two differ because the mismatch netlist hands out its draws in the order in which the devices stand in the cell. The version deck listed the cross-coupled inverters after the clock drivers and the committed cell lists them before, so those 16 devices received other draws in every seed, while every other device kept its own (compared in the draws of seeds 4 and 10). In seed 4 the draw of Ndp_q less that of Ndp_ib went from 0.01 to 3.12 mV, which at the driver PMOS's 0.076 deg per mV accounts for about 0.24 deg of the rise in the q to ib quadrant (an estimate from the fit above). The two figures are therefore two samples of the same spread, and the version has no margin at ss. The device order stays as committed, because reordering the cell to recover the version deck's draws would only pick the sample that passes.

The other ring rows were met at ss. The table below gives them beside the figures of outbuf as first designed, from the clean-clone CI run at commit a574156, both from the schematic.

| Row | Limit | As first designed | This version |
|---|---|---|---|
| range_low (GHz) | at most 4.0 | 1.465 | 1.466 |
| range_high (GHz) | at least 5.0 | 6.170 | 6.190 |
| band_overlap (%) | at least 25 | 39.27 | 38.20 |
| tuning_flatness (%) | at most 10 | 5.68 | 4.84 |
| ring_start | at most 0 | 0 | 0 |
| ring_start_mismatch | at most 0 | 0 | 0 |

The ring runs slightly faster, so 5.0 GHz in band 1 needs 0.4185 V against 0.4235 V, and band 0 reaches 6.190 GHz at the window top against 6.170 GHz (0.3%). The nominal spacing error is 0.24 deg against 0.25 deg, the ring's supply current is 613.4 uA against 615.9 uA, and the load on vctrl is 12.3 fF against 12.7 fF. The bench does not print the current of outbuf. In a separate deck of the ring at tt in band 0 at vctrl 0.55 V, the current from vdd rose from 1240.9 to 1320.1 uA with this version, and the 2-fin tap inverter's edges took 7.6% (rising) and 6.9% (falling) of the 8.32 GHz period from 10 to 90%, against 4.8% and 4.3% with 8 fins. That is still faster than the divider bench's source, whose edges take an eighth of a period.

Run: `RING_JOBS=2 signoff sim signoff/bobriq.toml ring --corner ss` at commit e782117 (cpu_s 790.7, with 175.5 s of analysis in the mismatch part), and two decks of the ring at tt, one with each outbuf, which were not committed. Commit e782117 held the version in outbuf and is not in the project's history, so no committed bench reproduces this section.
