# Noise bench could not find the ring's supply

The noise bench gives the ring a supply of its own by rewriting one line of the ring bench's load deck, and it looked for the line that connects the ring to vdd. When the ring bench's deck gained a 0 V source (Vring) that feeds the ring and measures its current, that line no longer existed, and the bench stopped at ss with "cannot give the ring its own supply".

The bench now feeds the ring deck's own current sense from its separate supply, and reads the ring's power through it as before.

Run: the noise bench at ss. The ring noise script (benches/ring_noise.sh) now runs inside the model bench's jitter estimate (`signoff sim signoff/bobriq.toml model --corner ss`) with the fix, so no committed target reproduces the stop.
