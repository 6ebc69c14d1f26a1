# Ring runs started with uic never oscillated

Symptom: a ring run started with `uic` and `.ic` on the ring nodes showed the header drain at 0.24 V and no clock edge in 5 ns at tt.

Cause: with `uic` every capacitor starts uncharged, including the bias cell's decoupling capacitor from pbias to vdd. pbias therefore starts at vdd and the header is off until the bias settles, several nanoseconds later.

Fix: the ring benches solve the operating point with the ring nodes held by `.ic` (no `uic`) and then release them, so the bias is settled when the ring starts. The latched-state start case is run the same way. Only the supply-ramp case uses `uic`, since every node must start from 0 V there.

Run: a ring run at tt, band 0, vctrl 0.55 V, in a deck that was not committed. No committed bench starts the ring with `uic` from `.ic` on its nodes. The ring bench (`make ring CORNER=tt`) runs its start cases as described above.
