# Bandwidth of 2.9 MHz after a RATIO write that keeps the band

The loop model's sweep on the tt characterisation (bobriq-model sweep on tests/cases/model_tt.char, made by make char CORNER=tt) gave bw_min_mhz = 2.86 against the 5 MHz limit. The loop is band 6 at N = 18, reached by writing RATIO 18 while locked at N = 17, where the logic keeps the band. It locks at 0.468 V with trim 3 (114 uA). The phase margin there is 56.8 deg and every other loop of the sweep lies between 7.3 and 9.9 MHz.

The cause is the ring's tuning curve, as DR17 of the design review predicted. Band 6 rises by 2.06 GHz/V on average between the counts at 0.25 and 0.75 of vdd, from which the trim is set, but its local slope at 0.468 V is only 0.71 GHz/V, because the curve flattens above about 0.44 V (4.471 GHz at 0.4375 V, 4.523 GHz at 0.525 V). Icp*Kvco/N is then 4,500 A*Hz/V, a third of the 13,500 aimed at. The logic keeps the band whenever the new target lies between the two counts, which at this corner includes the flat top of the band.

The fix is not in the model. Either the ring is made flat over the middle half of the window, as the plan requires (the ring bench's flatness row), or the kept-band rule is narrowed to the part of the span where the slope holds. The row stays open until one of the two is done.

The ring has since been flattened, and tests/cases/model_tt.char was made again from it, so the sweep above no longer reproduces 2.86 MHz. `build/model/bobriq-model sweep tests/cases/model_tt.char` at commit 5ae6c36 gave bw_min_mhz = 5.52 (band 5, N = 19, trim 2, vctrl 0.528 V), reached by writing RATIO 19 while locked at N = 17, where the logic keeps the band. That is the kept-band case that sets the tt bandwidth_low figure.
