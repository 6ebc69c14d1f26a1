# Narrow loop and high jitter at ff with passives at 1.2

Symptom: the model bench at the crossing `--corner ff --at rscale=1.2 --at cscale=1.2` gave bw_min_mhz = 3.22 against at least 5, at band 7, N = 19, trim 2 and vctrl 0.555 V, and a jitter estimate of 6.15 ps against at most 4. The phase margin (61.5 deg), the greatest bandwidth and the cold start were met.

Cause of the bandwidth: the pump current comes from the beta-multiplier and goes as 1/(μ·Rs²), while R2 goes as rscale, so the loop gain goes as 1/(μ·R). The locked ff corner pairs high mobility with resistors at 0.8, which partly cancel. At this crossing they are at 1.2, so the gain falls to 0.8/1.2 of the ff corner's. The pump current at the jitter lock point was 46.4 uA at trim 1, against 79.6 uA at ff in the clean-clone CI run at commit 0c24313. The least bandwidth at ff in that run is already 4.88 MHz (a pending row), and 4.88 × 0.8/1.2 gives 3.25 MHz, close to the 3.22 MHz found.

Cause of the jitter, in part: the ring's part is 6.05 ps of the 6.15. At the lock point (band 5, 0.346 V, 4.95 GHz) the ring's phase noise at 1 MHz is -73.7 dBc/Hz, 6.2 dB above the ff corner's -79.9 dBc/Hz in the same CI run, with the ring drawing 0.78 mW against 0.91 mW, and the loop is narrower (5.1 MHz at that lock point against 5.8 MHz). Both are estimates from the model and the schematic's noise. The ring's frequency follows the bias current closely at this crossing (failure note "Slow mismatch seeds read as start failures at ff with passives at 1.2"), but which device's noise raises the ring's phase noise has not been analysed.

Fix of the jitter: the ring is no longer starved. Its header carries twice its current with the bias mirror 3 σ weak, and the ring and outbuf are four times their first size (failure notes "Slow mismatch seeds read as start failures at ff with passives at 1.2" and "I/Q spacing misses 3 deg at ss on the first-stage buffers"). `make crossings JOBS=4 N=20` at commit f47aa03 gave a jitter estimate of 1.72 ps at this crossing, of which the ring gives 1.36 ps, with the ring's phase noise at -85.8 dBc/Hz at 1 MHz (band 6, 0.382 V) while it draws 3.9 mW. The estimate there takes each device's part from the larger of the ring's two ISFs (failure note "Ring ISF from the waveform and from charge kicks 28% apart").

Fix of the bandwidth: not made. The same run gave 3.79 MHz (band 8, N = 19, trim 2, 0.578 V). A bias current that tracks the resistors less, or a pump trim range that reaches further, is needed, and both change every corner (design review DR22).

Run: `make crossings`, whose model bench at this crossing is `signoff sim signoff/bobriq.toml model --corner ff --at rscale=1.2 --at cscale=1.2`. At commit e93a01f that command gave both misses, and at commit f47aa03 the bandwidth miss alone.
