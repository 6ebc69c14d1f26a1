# Phase noise estimate moved with the number of sampled states

The first bench run at ss sampled 16 states over one cycle and gave -78.9 dBc/Hz at 1 MHz and 2.40 ps through the loop. The same ring with 20 states had given -80.5 dBc/Hz and 2.03 ps.

The eight ring nodes are 1/8 of a cycle apart, and each state reads all eight. With 16 states that offset is exactly two states, so every node was sampled at the same 16 phases of its own cycle and the narrow edges, where both the ISF and the device noise peak, were caught on a coarse grid. With 20 states the nodes fall on 40 distinct phases.

The bench now samples 17 states, which puts the nodes on 8 x 17 distinct phases at the cost of 16. On the same transient at ss, 17, 20 and 40 states gave -80.3, -80.5 and -80.5 dBc/Hz and 2.07, 2.03 and 2.02 ps.

Run: the noise bench at ss, and copies of its script with 16, 20 and 40 states that were not committed. The script (benches/ring_noise.sh) now runs inside the model bench's jitter estimate (`signoff sim signoff/bobriq.toml model --corner ss`) with 17 states, and no committed bench takes the number of states as a parameter.
