* =============================================================================
* pump_model.sp    Behavioural charge pump, ideal current pair
* =============================================================================

.subckt pump_model vdd vss up dn out icp=150u swing=0.7

* ---- current pair ------------------------------------------------------------
Bpump    vss      out      I = {icp}*(v(up,vss) - v(dn,vss))/{swing}

.ends pump_model
