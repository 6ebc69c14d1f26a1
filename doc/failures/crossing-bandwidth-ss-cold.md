# Least bandwidth 3.9 MHz at ss and -40 C

Symptom: the model bench at the slow-cold crossing (`--corner ss --at temp=-40`) gave bw_min_mhz = 3.86 against at least 5. The loop is band 1 held at N = 19, locked at vctrl 0.152 V with trim 0, where Icp is 37.7 uA and the local Kvco 2.80 GHz/V. Band 2 held at N = 17 gave 4.30 MHz as well (vctrl 0.173 V, trim 1, 47.6 uA). Every other loop of the sweep lay between 5.2 and 6.5 MHz, and the phase margin, jitter estimate and cold start were met.

Cause, in part: the pump's unit current comes from the beta-multiplier and goes as 1/(μ·Rs²), so it falls as the mobility rises at -40 C. At the jitter lock point (band 1, N = 20, trim 1) Icp was 49.0 uA here against 106.7 uA at trim 2 at the locked ss corner (125 C) in the clean-clone CI run at commit 0c24313. Both low loops lock near the bottom of the window, below the middle half whose slope is held flat, and the trim, taken from the two-point secant at 0.25 and 0.75 of vdd, chose its lowest codes for them. This is the shape of the pending least-bandwidth row at ff, whose loop also sits a few millivolts inside the window bottom at trim 0. How far the slope and current at these lock points depart from what the trim assumed has not been analysed.

Fix: not made. The trim's choice at the window bottom and the bias current's temperature slope both bear on it, and either change moves every corner.

Run: `make crossings`, whose model bench at this crossing is `signoff sim signoff/bobriq.toml model --corner ss --at temp=-40`, rerun after the fix of the failure note "Edge noise deck operating point failed at ss and -40 C". That command reproduces the miss, and it was not rerun for this note.
