# I/Q spacing misses 3 deg at ss on the first-stage buffers

Symptom: the ring bench's mismatch part (30 seeds of DELVTRAND, σ 15 mV for one fin over the root of the fin count, band 1 at 0.4235 V, 5.0 GHz, untrimmed) gave a worst quadrant error of 4.08 deg at ss, against 3.0. Seed 4 made it, in the q to ib quadrant. The next worst seeds gave 2.54 and 2.45 deg, and the rms of all 120 quadrant errors was 1.12 deg. Without mismatch the spacing is within 0.25 deg of 90.

Cause: a least-squares fit of the 120 quadrant errors on the draws of each device group, taken along the path of every rising clock edge, explains 68% of their variance. The first-stage NMOS of outbuf (Nfn, 8 fins, σ 5.3 mV) gives 0.12 deg per mV and 0.83 deg rms, and the clock driver PMOS (Ndp, 16 fins) 0.076 deg per mV and 0.34 deg rms. Every ring device group gives under 0.15 deg rms. A rising clock edge is timed by Nfn pulling its first-stage output down, then by Ndp pulling the clock up, so these two devices alone set it. In seed 4 Nfn_p2 drew +8.5 mV and Nfn_n0 −13.9 mV (2.6 σ), which moves q early and ib late.

Fix: none is in the design yet. The spacing error scales with the first stage's σ, so Nfn needs about 3 times its fins (24) and Ndp about twice (32) to bring the worst of 30 seeds near 2 deg. The first stage loads the ring nodes, so such a resize must be checked against range, overlap, flatness and start-up at every corner, and against the loop and noise benches, before it lands.

Run: signoff sim of the ring bench at ss on this branch (build/signoff/bobriq.sim.ring/spec/ring/ss), with the fit done by a scratch script on its iq_seeds.txt and seed draws.
