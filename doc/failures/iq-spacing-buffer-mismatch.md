# I/Q spacing misses 3 deg at ss on the first-stage buffers

Symptom: the ring bench's mismatch part (30 seeds of DELVTRAND, σ 15 mV for one fin over the root of the fin count, at the 5.0 GHz point, untrimmed) gave a worst quadrant error of 4.08 deg at ss, 3.75 deg at tt and 3.39 deg at ff, against 3.0. Seed 4 made all three, in the q to ib quadrant. At ss the next worst seeds gave 2.54 and 2.45 deg, and the rms of all 120 quadrant errors was 1.12 deg. Without mismatch the spacing is within 0.25 deg of 90.

Cause: a least-squares fit of the 120 quadrant errors on the draws of each device group, taken along the path of every rising clock edge, explains 68% of their variance. The first-stage NMOS of outbuf (Nfn, 8 fins, σ 5.3 mV) gives 0.12 deg per mV and 0.83 deg rms, and the clock driver PMOS (Ndp, 16 fins) 0.076 deg per mV and 0.34 deg rms. Every ring device group gives 0.15 deg rms or less at ss (0.17 at ff). A rising clock edge is timed by Nfn pulling its first-stage output down, then by Ndp pulling the clock up, so these two devices set most of its spread. In seed 4 Nfn_p2 drew +8.5 mV and Nfn_n0 −13.9 mV (2.6 σ), which moves q early and ib late.

Fix: none is in the design yet. Scratch runs of the same 30 seeds at ss, in the same band and at the same vctrl, measured two resizes of outbuf. With the first stage at 24 fins (NMOS and PMOS) the worst error fell to 2.55 deg and the rms to 0.82 deg, but the heavier load on the ring nodes took the ring from 5.00 to 4.51 GHz. Doubling the drivers to 32 fins as well gave 2.68 deg, probably because their larger gate slows the first stage's output and undoes their own gain. A timing spread in degrees grows with frequency, so 24 fins would give about 2.8 deg at 5.0 GHz (an estimate scaled from 4.51 GHz), which leaves no margin. By the same scaling the first stage would need about 32 fins, with the band and vctrl for 5.0 GHz found again, and the extra ring load must then be checked against range, overlap, flatness and start-up at every corner and against the loop and noise benches. Cross-coupled inverters between the complementary first-stage outputs (fp0 with fn0, fp2 with fn2) would hold each pair 180 deg apart without loading the ring further, which was not tried.

Run: signoff sim of the ring bench at every corner on this branch, with the fit done by a scratch script on its iq_seeds.txt and seed draws, and the resizes in scratch decks under build/scratch/resize.
