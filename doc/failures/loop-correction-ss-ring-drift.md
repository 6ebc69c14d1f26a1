# Loop correction at ss against a drifting transistor ring

The loop bench at ss missed loop_correction, a row that had been met (19.63 % in the clean-clone CI run at commit aa53012): the whole transistor loop of run 2 and the fitted step run differed by 30.08 % of the fitted correction, against at most 20 %. The run was `BOBRIQ_RATIO=20 signoff sim signoff/bobriq.toml loop --corner ss` on the tree with the CTAT bias leg, the pump of 13 + trim units and the preset DAC, from the schematic. It took band 1, trim 4 and a lock voltage of 0.343 V. Nine cycles after the 20 ps reference step the transistor loop had corrected 14.37 ps and the fitted loop 20.55 ps. Run 1 (lock_pp 0.230 ps) and every other row of the bench were met.

The transistor ring does not hold its frequency at a constant vctrl after the start of a run. In a 76 ns run of the whole loop at ss with the pump off, the ring ran 4.5 MHz above the fitted f(vctrl) at the end, rising with a time constant of 30 to 40 ns, and in run 2 the same excess reached 5.0 MHz at 76 ns. A run of the ring alone (ring_dut.sp, band 1, vctrl held at 0.343 V, 100 ns) shows where it comes from. The open band switch nodes of band 1 are held toward vdd through 1 MΩ (1.2 MΩ at ss), and they start at 0.28 to 0.38 V and rise to 0.45 to 0.63 V over about 90 ns. Their switches' junction capacitance falls as they rise, and the ring went from 5.0150 to 5.0207 GHz. The ring points of the fit (about ten ring cycles each) and the 9 ns calibration run see the ring before these nodes settle, and run 2 sees them move across its 20 cycles. The drift acts on run 2 as a frequency ramp that the loop must track, so its correction lags that of the fitted loop, which has no such ramp.

Neither the trim rule nor the committed step deck causes the miss. With trim 1, which the former trim formula would choose for this band, the same whole and fitted runs give 33.63 %. The former generated step deck run with the same values gives 30.07 % against 30.08 % from benches/loop/step.sp.

Fix: the 32 hold resistors of the band switch nodes in spice/vco.sp went from 1 MOhm to 100 kOhm, so that each node reaches its running level about ten times sooner (a time constant near 10 ns for the largest bit at ss, against about 100 ns). The resistors stay far above the capacitors' reactance at the ring's frequency, and a closed switch now draws 6.6 to 7.4 uA from the supply through its resistor, at most 0.24 mA with every bit set. The same loop bench at ss then gave loop_correction = 5.25 %, with lock_pp 0.127 ps, static phase 13.67 ps, spur -40.66 dBc and power 2.192 mW, and the ring bench at ss met every row (band overlap 36.05 % against 37.65 % before, I/Q 1.90 deg). Both runs are from the schematic.

Run: `BOBRIQ_RATIO=20 signoff sim signoff/bobriq.toml loop --corner ss` (correction_err_pct), with the hold resistors at 1 MOhm for the miss and at 100 kOhm for the fix. The pump-off run, the ring-alone run and the trim 1 runs were decks that were not committed.
