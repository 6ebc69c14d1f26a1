# Ring ISF from the waveform and from charge kicks 28% apart

The model bench's ring noise estimate at tt (band 3, vctrl 0.2946 V, 4.991 GHz) gave an ISF rms of 0.1193 for p0 from its waveform and 0.1532 from the 20 charge kicks of 0.5 fC on p0, and a dc term of 0.0182 against -0.0076. At ss and ff the rms were 0.1266 against 0.1577 and 0.1250 against 0.1564. The jitter estimate used the waveform's ISF alone.

The rms does not order the two phase noise estimates, because each estimate weights its ISF with the device noise of the 17 held states. The table below gives both at tt, 1 MHz from the carrier.

| Term at 1 MHz | Waveform | Kicks | Kicks over waveform |
|---|---|---|---|
| Thermal (dBc/Hz) | -81.99 | -85.61 | 0.434 |
| Flicker (dBc/Hz) | -85.95 | -85.58 | 1.089 |
| Sum (dBc/Hz) | -80.52 | -82.59 | 0.62 |

The kicks' sum lies 2.1 dB under the waveform's although their ISF is larger. The two methods err in different places. The waveform's ISF reads the ring's own devices low, and the kicks on one node read the supply header's path low.

## Kicks as a measurement

Kicked runs with other charges, widths and delays moved the kicks' ISF rms by less than 2.5%, so the kicks are linear, short enough and cover enough of the cycle. The table below gives them at tt on p0. The bench spaces its kicks 2.05 periods of 5.0 GHz apart, so at 4.991 GHz they step through the cycle by 0.29 rad and leave a gap of 0.77 rad between the last and the first. The runs 5 ps and 100 ps later fill it.

| Kicks | ISF rms | ISF dc | Thermal from the kicks (dBc/Hz) |
|---|---|---|---|
| 0.5 fC, 2 ps (the bench) | 0.1532 | -0.0076 | -85.61 |
| 0.25 fC, 2 ps | 0.1537 | -0.0053 | -85.53 |
| 1 fC, 2 ps | 0.1553 | -0.0123 | -85.54 |
| -0.5 fC, 2 ps | 0.1521 | 0.0023 | -85.29 |
| 0.5 fC, 1 ps | 0.1532 | -0.0065 | -85.53 |
| 0.5 fC, 4 ps | 0.1536 | -0.0088 | -85.62 |
| 0.5 fC, 2 ps, 5 ps later | 0.1523 | -0.0032 | -85.29 |
| 0.5 fC, 2 ps, 100 ps later | 0.1570 | -0.0200 | -85.21 |
| The bench's and both later sets (60 kicks) | 0.1542 | -0.0103 | -85.21 |

The dc term depends on the charge. Its linear part is about -0.003, and the rest grows with the charge by about -0.009 per fC.

The kicks' ISF is the phase shift times the half swing and the held-state capacitance of p0 at the carrier, over the charge. The waveform's estimate divides its ISF by the same capacitance. The step of p0 at the end of each kick, against the reference run, gives the capacitance that the charge really sees. It is 4% above the held-state figure on average over the cycle, but 11 to 18% below it on the rising edge, where the ISF peaks (13.9 against 15.6 fF and 14.9 against 18.2 fF). With the step's capacitance the kicks' ISF rms is 0.1401, so about a third of the gap lies in the capacitance that normalises the kicks. The kicks' phase noise does not use that capacitance, since it takes the shift per coulomb. The waveform's does, and with the step's capacitance its thermal and flicker terms rise by 0.63 and 0.76 dB.

## The waveform's ISF on the ring's own devices

The derivative method, Γ = f′/(f′² + f″²), takes one node's value and slope as the whole state of the oscillator. In this ring the state is shared by eight nodes, which the cross-coupled inverters tie in pairs. A test that favours neither method follows from the phase itself. An advance of the whole cycle by δ moves every node by its slope times δ, so as long as the eight nodes hold most of the ring's state, any set of ISFs must read it back as δ, that is Σ Γk f′k = 1 at every phase (f normalised to a unit half swing). The waveform's ISFs of the eight nodes give a sum of 0.786 on average over the cycle, between 0.42 and 2.02. The kicks' table, applied to each node at its own phase, gives 0.992 on average with the held-state capacitance (between 0.87 and 1.20) and 0.914 with the step's, which also shows that the eight nodes hold most of the state. An ISF that shares the sensitivity among the eight nodes in proportion to their slopes, Γk = f′k / Σj f′j², meets the test by construction and has an rms of 0.1366 on p0.

The gap in rms therefore splits into three parts. The table below gives them at tt on p0.

| Step | ISF rms | Rise |
|---|---|---|
| Waveform, one node | 0.1193 | |
| Eight nodes in proportion to their slopes | 0.1366 | 14.5% |
| Kicks, normalised by the step's capacitance | 0.1401 | 2.6% |
| Kicks, normalised by the held-state capacitance | 0.1532 | 9.3% |

The product of the three rises is the 28.4% of the gap. The eight-node ISF is itself an approximation, so the split is an estimate. Note also that the waveform's ISF depends strongly on its floor, 5% of the largest denominator, which keeps it finite where a node settles at a rail. Floors of 1%, 5% and 10% give an rms of 0.206, 0.119 and 0.077 and a thermal term of -76.3, -82.0 and -85.7 dBc/Hz, while 20 to 60 harmonics move it by 0.6 dB at most.

Device by device, the kicks give the ring's own devices (the main and cross-coupled inverters) an 18% larger thermal part and a 27% larger flicker part than the waveform does.

## The kicks on the header's path

Of the waveform's thermal term, 66% comes from the bias block (xbias np2, rs, nn1, np1 and nn2) and the header. Their noise reaches the ring as a current into the header node vr, which the conducting PMOS devices share among the nodes that are high or rising. Within a state the parts of these nodes largely cancel, because the rising nodes have a positive ISF and the nodes at the start of their fall a negative one, which the kicks find larger than the waveform does. The kicks' estimate gives the bias block and header 7.5% of a thermal term that is 3.6 dB lower.

Kicks of 5 and 10 fC on vr measured this path directly. They advanced the ring by 0.95 and 0.86 × 10^12 rad/C on average, with the same sign at every phase. The charge drawn from the supply fell by 89% of each kick within one period, so 11% of the charge reached the ring nodes. With that share and the header's noise split among the nodes as in each held state, the waveform's ISFs predict 0.86 × 10^12 rad/C and the kicks' table 0.18 × 10^12 rad/C. On this path the waveform's estimate lies within about 10% of the measurement, and the kicks' estimate is about five times low.

## Kicks on a second node

The estimates take the eight nodes as alike except in phase. Kicks on p2 gave an rms sensitivity 1.4% above p0's, and kicks on n1 27% above, while the capacitance that their kicks see matches p0's within 1% on average. The waveform's ISF rms is 0.129 to 0.136 on the odd nodes (p1, n1, p3, n3) and 0.118 to 0.120 on the even ones. In the netlist the nodes differ only in their outbuf load. The first stages on p0, n0, p2 and n2 drive the 16-fin clock drivers, the one on p1 drives the tap, and those on n1, p3 and n3 drive their wire alone. The waveform's estimate takes each node's own ISF, but the kicks' estimate applies p0's table to every node. With n1's table on the odd nodes the kicks' thermal term rises from -85.61 to -84.17 dBc/Hz and the flicker term from -85.58 to -85.32 dBc/Hz.

## Fix

The estimate now compares the two methods device by device, since devices are what it adds in power. A device's thermal or flicker part is taken from the kicks when it exceeds the waveform's by more than 10%, and from the waveform otherwise. A term whose kicks' total is more than 10% above the waveform's is never left below that total. Flicker is compared at 1 MHz, and each part taken brings its own slope. A choice node by node and state by state was not made, because the header's path rests on the cancellation between nodes within a state, which the larger of two values at each node would undo.

bobriq-measure ringnoise prints each term of both estimates, the kicks' over the waveform's, and the share of the taken term that comes from the kicks (ring_pn_thermal_kicks_share and ring_pn_flicker_kicks_share). The model bench passes the taken terms to the jitter estimate. The table below gives the model bench's figures before and after the change. The figures before are the waveform's terms, which the change leaves as they were (the waveform's sum matches the clean-clone CI run at commit 0c7b7e3 at ss and ff). All are estimates from the model and the schematic's noise.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Ring thermal term at 1 MHz (dBc/Hz) | -81.99 | -81.49 | -81.67 | -80.84 | -80.89 | -80.71 |
| Ring flicker term at 1 MHz (dBc/Hz) | -85.95 | -84.38 | -85.63 | -84.07 | -86.78 | -85.43 |
| Kicks over waveform, thermal | | 0.434 | | 0.757 | | 0.195 |
| Kicks over waveform, flicker | | 1.089 | | 1.158 | | 1.018 |
| Share from the kicks, thermal | 0 | 0.230 | 0 | 0.355 | 0 | 0.084 |
| Share from the kicks, flicker | 0 | 0.402 | 0 | 0.513 | 0 | 0.435 |
| Ring phase noise at 1 MHz (dBc/Hz) | -80.52 | -79.69 | -80.20 | -79.15 | -79.89 | -79.45 |
| Ring part of the jitter (ps) | 2.0688 | 2.2110 | 2.0430 | 2.2587 | 2.5154 | 2.5862 |
| Random jitter estimate (ps) | 2.3023 | 2.4308 | 2.3084 | 2.5014 | 2.6457 | 2.7132 |

## Left open

Three parts of the gap are not in the estimate. The waveform's estimate divides by the held-state capacitance, and with the step's capacitance the taken terms at tt would be 0.49 and 0.48 dB higher. The kicks are taken on p0 alone, and with n1's table on the odd nodes the taken terms at tt would be 0.13 and 0.06 dB higher. The waveform's magnitude rests on its floor. A kick on vr in the bench would measure the header's path directly as a third estimate, but it was not added.

Run: `signoff sim signoff/bobriq.toml model --corner tt` at commit 13d5d49 (before) and 673646f (after), and at ss and ff at 673646f. The kicked runs with other charges, widths, delays and nodes (p2, n1 and vr) were copies of the kicked deck that benches/ring_noise.sh writes, run at tt beside the bench's own files, and the capacitance steps, the eight-node ISF, the device parts and the header's share were computed from them by a script. Neither the decks nor the script were committed, so no committed bench reproduces them. Kicks on n0, p1, n2, p3 and n3, the held-state capacitance of any node but p0, and all of these tests at ss and ff were not run.
