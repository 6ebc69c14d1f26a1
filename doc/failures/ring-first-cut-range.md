# First ring sizing covered too little range

Symptom: with rvt inverters (12 fins main, 8 fins cross-coupled), a 16-fin rvt varactor at 40 nm and Cu = 0.55 fF, band 0 at the window top ran at 9.1 GHz and band 15 at the window bottom at 5.0 GHz at tt, a ratio of 1.8:1. The varactor moved band 0 by only 4% over the window.

Cause: the bank was small against the node's own load (about 10 fF), and an rvt varactor at 40 nm barely inverts near mid-swing for vctrl inside the window.

Fix: slvt inverters for speed, an slvt varactor at 120 nm (48 fins) and Cu = 2.2 fF with switches whose fins follow the capacitor. Band 0 then reaches 6.9 GHz at the window top at ss and band 15 falls to 3.72 GHz at the window bottom at ff.

Run: ring runs of bands 0 and 15 at both window ends, at tt, then ss and ff, in decks that were not committed. No committed bench reproduces the first sizing. The ring bench (`make ring CORNER=C`) gives the range of the built ring (range_low and range_high).
