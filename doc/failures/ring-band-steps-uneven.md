# Band steps grew with the bit weight

Symptom: at tt with switches of 8, 8, 16 and 32 fins, adjacent bands overlapped by about 100% except across the carries (48% from band 7 to 8). At ss, with switches made proportional, the bit-0 pairs overlapped by 18 to 24%, bit-2 pairs by 3 to 5% and bands 7 and 8 by -3.8%.

Cause: the off-state share of a bank branch (switch drain and the wire load on its node) is a larger fraction of a small capacitor, so the low bits stepped less than binary. At ss the varactor swing also fell from about 2.0 Cu at tt to 1.2 Cu.

Fix: switch fins follow the capacitor (8, 16, 32, 64), the three low capacitors sit 1 to 10% above binary (2.2, 4.3, 8.45 and 16.8 fF), and the varactor grew from 32 to 48 fins. Bands 0 and 1 then overlap by 59% and bands 7 and 8 by 46% at ss.

Run: ring tables at tt and ss, then ss points of bands 0, 1, 7 and 8, in decks that were not committed. No committed bench reproduces the earlier switch sizes. The ring bench (`make ring CORNER=ss`) gives the tuning map of the built bank and its least overlap (band_overlap).
