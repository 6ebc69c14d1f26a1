# Divider bench over its CPU budget

## 1. Symptom

The divider bench took 713.7 CPU-s at tt, 699.1 at ss and 896.6 at ff in the clean-clone CI run of 2026-12-20, against a share of 400 s a corner. Its figure at tt (1.835) was also a bound rather than a limit.

## 2. Cause

Every point of the search was a ring-driven run. The ring was pushed above its band by raising its own supply in five 50 mV steps, so each setting had an unknown frequency, was run at all five ratios, and was often repeated once its frequency was measured. The band table ran every band that the search visits for five targets, although only the fastest one sets f_req. The highest setting, band 0 with the ring at 0.90 V, runs at 9.95 GHz at tt, which is 1.835 times f_req. A run of that setting at ratio 19 on the schematic, in the divider deck of the bench at that commit, divided correctly, so the tt figure was the top of the settings and not the divider's limit.

## 3. Fix

The bench now finds the fastest visited band directly. The search keeps a bit while the band runs above the target at mid control, and the 5.0 GHz target passes last, so its first passing trial (8, 4, 2, 1, else 0) is the fastest band visited for any ratio. f_req is that band's frequency at the window top from the ring table, as before.

The divider is then driven through divbuf by a source with edges of an eighth of a period and 2 kohm of source impedance, slower than the tap inverter of outbuf, whose edges take about 5% of a period (10 to 90%) at the top of band 0 at tt. The duty cycle at div_in was 51.7% from the ring and 50.5% from the source, at 8.8 GHz at tt. The input frequency is then exact, and the highest divided frequency is found by bisection on a log scale between f_req and 4.0 times f_req, down to 2.5%. Each probe runs ratio 19 alone, which failed below ratio 17 at tt, and the other four ratios are run at the best frequency found. If one of them fails there, it leads a new bisection below, for at most three rounds. The cells start from the set state that div23 used to hold as a .ic, which the bench deck now sets itself. The ring table decks do not need it: band 8 at 0.585 V at ff gave 6.0610 GHz with and without it, in runs of benches/ring_table.sh on the schematic.

## 4. Results

The table below gives the figures of `signoff sim signoff/bobriq.toml divider` at each corner on the schematic after the fix.

| corner | fastest band | f_req (GHz) | fmax (GHz) | fmax_ratio | CPU (s) |
|--------|--------------|-------------|------------|------------|---------|
| tt     | 4            | 5.427       | 13.48      | 2.484      | 231.4   |
| ss     | 1            | 5.430       | 9.133      | 1.682      | 290.9   |
| ff     | 8            | 6.061       | 19.52      | 3.221      | 191.7   |

The source has not been compared with the ring at the failing frequency, which lies above the ring's top frequency (range_high of the CI run) at every corner.

Later change: the search now walks from each corner's last margin over the same bisection points, a ratio that fails at 0.5 times f_req gives the margin of 0 at once, and each run stops at its fourth output edge (failure note "Ring, divider and model benches over their CPU share").
