# Cross-coupled inverters too weak to break the latched state

Symptom: released from p0 = n0 = high, p1 = n1 = low, p2 = n2 = high, p3 = n3 = low, the ring gave no clock edge at tt with cross-coupled inverters of 4 fins against 12-fin main inverters. At 6 fins the state still held at tt (band 0, top of the window), at ss (band 15, bottom) and at ff (bands 0 and 15).

Cause: with the wrap crossed the eight main inverters form one even loop, which is bistable on its own. Only the cross-coupled inverters push p and n apart, and at half the main inverter or less they lose the fight at every corner.

Fix: the cross-coupled inverters are 10 fins against 12 (5/6). At 8 fins (2/3) the state already broke at tt, which leaves too little margin. The ring bench keeps the latched start as a case at every corner.

Run: latched-state releases at tt, ss and ff, in decks that were not committed. No committed bench reproduces the 4-, 6- and 8-fin versions. The ring bench (`make ring CORNER=C`) releases the built ring from the latched state at every corner (ring_start), and `make ring-starts CORNER=C` does so on every mismatch seed.
