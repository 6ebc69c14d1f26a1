# Held-state noise runs fell to source stepping

The first noise run of the ring at ss (band 1, vctrl 0.3251 V) held the eight ring nodes at a sampled state with the whole load deck of the ring bench in place. Every operating point failed its direct iteration, dynamic gmin stepping and true gmin stepping, and converged only through source stepping. One state's AC and noise analyses took about 18 s, so 160 of them would have taken about 25 minutes against a budget of 300 CPU-s for the bench.

The divider's TSPC nodes have no DC path of their own, and `rshunt=1e10` does not make them solvable from a cold start with the ring nodes held. With the divider's cells taken out the same operating points took about 0.3 s, while taking out the bias cell instead changed nothing.

The held-state deck now leaves out the divider's cells and keeps divbuf, the output buffers and the serializer loads. The divider sits two stages beyond the ring nodes, so it adds no noise or capacitance to them. The transients, which give the ISF, the kicks and the power, keep the whole load.

A second cost came from ngspice itself. With every plot kept, the 320 analyses of one run took 265 s of wall time against 116 s of analysis time, because each new plot slows the next. Each plot is now destroyed once written, and the run takes about 95 s at 20 states.

The bench still took 315.8 CPU-s at tt against its 300, of which the noise runs took 124 s. Every operating point spent its full direct iteration before dynamic gmin stepping converged. The held-state deck now sets `noopiter`, which goes straight to gmin stepping. One state then took 1.7 s instead of 5.0 s at ss, and the capacitances and noise densities agreed to 8 digits.

At ff the bench then still took 313.2 CPU-s. The node capacitance is now read on p0 alone and taken for every node at the same phase of its own cycle, since the eight nodes carry the same devices and loads, and the kicks start two periods after 0.6 ns instead of three after 0.8 ns. On the ss transient this moved the estimate by 0.05 dB against eight separate capacitances. The bench then took 187.9 CPU-s at ss, 208.0 at tt and 282.7 at ff.

Run: noise runs of the held-state deck at ss, from copies of the noise script that were not committed. The ring noise script (benches/ring_noise.sh) now runs inside the model bench's jitter estimate (`signoff sim signoff/bobriq.toml model --corner ss`) with every change above. No committed bench runs the held state with the divider's cells or with every plot kept.
