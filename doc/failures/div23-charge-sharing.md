# div23 slow cells lost state from charge sharing

The first chain of four div23 cells divided correctly in the first cell only. From the second cell on, the outputs sat at 0.3 to 0.5 V and the ratio was wrong (a run at tt, 5 GHz input, p = 0, in a deck that was not committed).

Two stack nodes shared charge with dynamic nodes. In the third stage the clock device was at the source end, so the stack node, discharged while the clock was high, pulled the held output down by about 0.2 V when the precharged node turned the data device back on. In the first stage the clock device was at the supply end, so the pull-up stack node lifted the low first-stage node to 0.3 V once the feedback input fell. That half-on gate then discharged the precharged second-stage node within the 400 ps clock-high phase of the second and third cells.

The clock device now sits next to the dynamic node in both stages. After the change every ratio from 16 to 20 divided correctly at tt (5 GHz), at ss (3.3 GHz and 8.3 GHz) and at ff (3.3 GHz and 15 GHz).

No committed bench reproduces the earlier device order. The divider bench (`make divider CORNER=C`) divides at every ratio from 16 to 20 with the built cells up to its highest input frequency (divider_margin).
