* =============================================================================
* noise_hold.sp    Ring nodes held at one sampled state
* =============================================================================

* ---- holding sources ---------------------------------------------------------
* Each ring node is held at its transient voltage, so every stage sees the
* bias of that instant. vr and the loads stay free.
Vh_p0   p0  0  dc {v_p0}  ac 0
Vh_n0   n0  0  dc {v_n0}  ac 0
Vh_p1   p1  0  dc {v_p1}  ac 0
Vh_n1   n1  0  dc {v_n1}  ac 0
Vh_p2   p2  0  dc {v_p2}  ac 0
Vh_n2   n2  0  dc {v_n2}  ac 0
Vh_p3   p3  0  dc {v_p3}  ac 0
Vh_n3   n3  0  dc {v_n3}  ac 0

* ---- current sense -----------------------------------------------------------
* A controlled source is noiseless, so each sense node reads the noise current
* into its ring node at 1 V/A and adds none of its own.
Hs_p0   sense_p0  0  Vh_p0  1
Hs_n0   sense_n0  0  Vh_n0  1
Hs_p1   sense_p1  0  Vh_p1  1
Hs_n1   sense_n1  0  Vh_n1  1
Hs_p2   sense_p2  0  Vh_p2  1
Hs_n2   sense_n2  0  Vh_n2  1
Hs_p3   sense_p3  0  Vh_p3  1
Hs_n3   sense_n3  0  Vh_n3  1
