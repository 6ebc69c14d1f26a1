# Ring scaled by two for noise loads vctrl past C3

The ring's phase noise estimate at ss was 2.05 ps through the loop (bench noise), under the 2.5 ps at which the ring must be resized for noise. A resize was still tried on a copy of the ring, which was not committed, to know its cost. Every ring device, header, band capacitor, band switch and varactor was doubled, which keeps the frequency and the tuning shape.

The table below compares the two rings at ss, each from the noise bench at the 5.0 GHz band and one ring table point for band 0 at the window top. The figures are from the schematic, and the phase noise and jitter are estimates.

| Figure | As drawn | Scaled by two |
|---|---|---|
| Band for 5.0 GHz, vctrl | 1, 0.325 V | 1, 0.263 V |
| L(1 MHz), waveform ISF | -80.4 dBc/Hz | -83.5 dBc/Hz |
| Ring term, waveform ISF | 2.05 ps | 1.45 ps |
| Ring term, kicks | 1.85 ps | 1.32 ps |
| Ring supply current | 0.58 mA | 1.15 mA |
| Ring load on vctrl | 47.4 fF | 103.9 fF |
| Band 0 at the window top | 6.44 GHz | 6.96 GHz |

The scaled ring meets the band 0 target of 5.25 GHz and costs only 0.38 mW more, but its varactors alone load vctrl with 104 fF at ss and about 114 fF at tt (twice the 57 fF of the tt bench run). The filter's C3, the ring's load included, must stay at most 100 fF to hold the third pole and the phase margin, so this resize fails unless the varactors are left at their present size, which would halve the tuning range of each band.

No change was made to the ring. The band 0 figure of the drawn ring is from the ring bench of the clean-clone CI run.

Run: the noise bench at ss and one ring table point (band 0 at 0.515 V) on that copy. No committed netlist or bench reproduces it. The model bench's jitter estimate at ss (`signoff sim signoff/bobriq.toml model --corner ss`) gives the figures of the ring as drawn.
