# Slow mismatch seeds read as start failures at ff with passives at 1.2

Symptom: the ring bench at the crossing `--corner ff --at rscale=1.2 --at cscale=1.2` gave start_mismatch_failures = 2 (seeds 19 and 21) and no iq_error_deg, so ring_start_mismatch missed and iq_spacing had no figure. Every other row of the bench was met.

Cause: both rings do oscillate. Released from the latched state at band 5 and vctrl 0.3449 V, which gives 5.0 GHz without mismatch, seed 19 ran at 4.17 GHz and seed 21 at 4.42 GHz. The I/Q run lasts 1.9 ns and the bench counts a start only when more than five rising edges of clk_i fall after 0.6 ns, which a ring below about 4.6 GHz can miss. Both seeds gave exactly five.

The frequency is set by the mismatch of the bias cell's PMOS mirror. Runs of seed 19's I/Q deck with the draws of some devices set to zero gave these frequencies:

| Draws kept | Frequency (GHz) |
|---|---|
| every device | 4.17 |
| every device but the bias cell | 4.90 |
| the bias cell alone | 4.19 |
| the mirror Np1 and Np2 alone | 4.26 |

In seed 19 the two 8-fin mirror devices differ by 12.7 mV (1.7 σ of the difference), and in seed 21 by 12.9 mV. The beta-multiplier's current is its ΔVgs over Rs, so a mirror offset adds to ΔVgs. At -40 C and with Rs at 1.2 times nominal, ΔVgs and the current are small and the offset moves the current by a large share. The ring's header mirrors that current and sets the ring's frequency. The other crossings show the same trend in the spread of the seeds' frequencies: 4.75 to 5.03 GHz at ss and -40 C, and 4.96 to 5.04 GHz at ff and 125 C.

Over the 28 seeds that the bench measured the worst spacing error is 4.32 deg (seed 4, q to ib), the miss of the failure note "I/Q spacing misses 3 deg at ss on the first-stage buffers". Seeds 19 and 21, measured over four cycles after 0.6 ns from their I/Q waveforms outside the bench, give 1.71 and 2.19 deg.

Fix: the header no longer sets the ring's frequency, and the I/Q run is long enough for a slow ring. The bias pair Np1 and Np2 are 32 fins at 120 nm (σ 2.7 mV for one device against 5.3 mV), and the pump's PMOS mirrors take the same unit. The header is 12,288 fins at 20 nm and carries at least twice the ring's current at 5.0 GHz with the bias pair's mirror 3 σ weak, which the ring bench now gives as header_margin. pbias has 1 pF to ground. The I/Q run lasts five cycles at 4.0 GHz after its 0.6 ns settle. This went in with the ring and outbuf scaled four times (failure note "I/Q spacing misses 3 deg at ss on the first-stage buffers"), so the ring's demand rose fourfold as well.

At this crossing `make crossings JOBS=4 N=20` at commit f47aa03 then gave start_mismatch_failures = 0 and an I/Q spacing error of 1.50 deg (seed 4), with every seed between 4.984 and 5.028 GHz. Seeds 19 and 21 ran at 4.984 and 4.995 GHz, with errors of 0.74 and 1.00 deg. The header carries 11.58 mA with the mirror 3 σ weak against the ring's 5.30 mA, a margin of 2.18, the least of the three corners and four crossings.

Run: `make crossings`, whose ring bench at this crossing is `signoff sim signoff/bobriq.toml ring --corner ff --at rscale=1.2 --at cscale=1.2`. At commit e93a01f that command gave the miss, and at commit f47aa03 the figures after the fix. The runs of seed 19's I/Q deck with draws set to zero were copies of the bench's deck that were not committed, and no committed bench reproduces them.
