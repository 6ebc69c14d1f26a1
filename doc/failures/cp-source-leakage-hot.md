# Disabled trim segments leak at the slow corner

Symptom: at ss (125 C) the static sweep on code 0 gave UP 79.3 uA against DN 74.5 uA at mid window (6% apart), while code 15 matched. tt and ff were within 1%.

Cause: the sources were super-low-threshold devices. The switched-off trim segments (up to 720 fins on each side, gate at the rail) leak several microamps at 125 C, and the replica, which holds no disabled segment, cannot see that current.

Fix: the sources, the replica units and the DN reference use low-threshold devices, which leak about twenty times less. Mismatch on code 0 at ss is now within 3% over the window.

Run: a static current sweep of the pump at ss, in decks that were not committed. No committed bench reproduces the super-low-threshold sources. The model bench's pump sweep at ss (`signoff sim signoff/bobriq.toml model --corner ss`, the pump lines of its model.char) gives UP and DN of the built pump on every trim code over the window.
