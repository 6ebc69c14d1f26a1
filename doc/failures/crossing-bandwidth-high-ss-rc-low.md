# Greatest bandwidth over 12 MHz at ss with passives at 0.8

Symptom: `make crossings JOBS=4 N=20` at commit f47aa03 gave bw_max_mhz = 12.29 at the crossing ss_rc_low (`--corner ss --at rscale=0.8 --at cscale=0.8`), against at most 12 MHz. The loop of the model's sweep with the greatest bandwidth is band 2 at N = 20, trim 2, locked at 0.377 V. Every other row of the model bench was met there, with a phase margin of at least 56.4 deg.

Cause: the pump's unit current comes from the beta-multiplier, whose current goes as 1/Rs² near strong inversion and with absolute temperature near weak inversion, while R2 goes as rscale (design review DR22). At this crossing the resistors at 0.8 raise the pump current times R2 by about a quarter over the ss corner, and the trim, which is set from the ring's two-point count alone, cannot see it. The same crossing gave 10.79 MHz at commit e93a01f, before the ring and outbuf were scaled four times. The table below gives the model bench's bandwidths before and after, from the model on each corner's characterisation.

| Corner | Least before (MHz) | Least after (MHz) | Greatest before (MHz) | Greatest after (MHz) |
|---|---|---|---|---|
| ss | 7.35 | 9.04 | 10.00 | 10.33 |
| ss_rc_low | 8.75 | 9.20 | 10.79 | 12.29 |

The scaled ring runs faster at ss, because its header no longer starves it, so the calibration lands on other bands and control voltages, and the pump's unit current rose by 2 to 4% when the bias pair and the pump's mirrors moved to 32 fins at 120 nm. Which of the two gives the most of the rise at ss_rc_low has not been separated.

Fix: not made in this change. The fix of DR22, a CTAT leg that holds the pump current times R within 6% over temperature, with trim steps of at most 8% aimed at the target gain, is to narrow the spread of the loop gain at every corner and crossing, and this crossing is to be run again with it.

Run: `make crossings JOBS=4 N=20`, whose model bench at this crossing is `signoff sim signoff/bobriq.toml model --corner ss --at rscale=0.8 --at cscale=0.8`. The figures before are from the datasheet's crossing table at commit e93a01f and the clean-clone CI run at commit 0c7b7e3, and those after at ss from `signoff sim signoff/bobriq.toml model --corner ss` at commit 22e137c.
