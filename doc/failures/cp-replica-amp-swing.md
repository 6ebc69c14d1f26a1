# Replica amplifier loses regulation near the low rail

Symptom: with a plain five-transistor p-input half in the replica amplifier, the replica mid node stayed at 0.26 V while the output was at 0.10 to 0.20 V (tt), so UP no longer tracked DN at the bottom of the window.

Cause: the up gate sits near vdd - 0.2 V. The p-input pair's tail is only about 0.36 V above its input, so with the input at 0.15 V its output transistor ran out of drain voltage and the half gave no gain.

Fix: the p-input half is folded through two mirrors so that its output is a mirror drain and can reach the up gate level. The replica node then follows the output within 2 mV from 0.10 V to vdd - 0.10 V.

Run: operating-point sweep op_tt in /tmp/cp.
