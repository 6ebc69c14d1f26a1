* =============================================================================
* ring_div_model.sp    Fitted ring and divider, divided edge only
* =============================================================================

.subckt ring_div_model vdd vss vctrl div a0=5e9 a1=1e9 a2=0 a3=0 a4=0 v0=0.35 ratio=20 fref=250e6
+ next_ratio=20 ratio_at=1 delay=100p phi0=0 cload=50f sharp=40 swing=0.7 pace=4.15 pace_tau=20p start=1f

* ---- excess phase ------------------------------------------------------------
* The node holds the divider's phase beyond fref*time, scaled by the first
* ratio to ring cycles, so it stays small over a long run. The ratio moves to
* next_ratio at ratio_at, which a step deck puts on a divider cycle start.
* The phase integrates from start. The default of 1 fs keeps the operating
* point at zero phase, since ngspice gives u(0) = 0.5, and a later start holds
* the divider at N*fref until then, as over the filter's preset.
Bphase   vss      phase    I = (({a0} + (v(vctrl,vss) - {v0})*({a1} + (v(vctrl,vss) - {v0})*({a2}
+                            + (v(vctrl,vss) - {v0})*({a3} + (v(vctrl,vss) - {v0})*{a4}))))
+                            *{ratio}/({ratio} + ({next_ratio} - {ratio})*u(time - {ratio_at}))
+                            - {ratio}*{fref})*u(time - {start})
Cphase   phase    vss      1
Rphase   phase    vss      1e15

* ---- control load ------------------------------------------------------------
Cload    vctrl    vss      {cload}

* ---- divided edge ------------------------------------------------------------
* Only the divided clock is drawn, so no ring cycle limits the time step. The
* divider delay shifts the edge as a fixed time. The swing is a parameter,
* because v(vdd,vss) in this source left the operating point at NaN.
Bdiv     div_src  vss      V = {swing}*0.5*(1 + tanh({sharp}*sin(2*pi*({fref}*(time - {delay})
+                            + (v(phase) + {phi0})/{ratio}))))
Rdiv     div_src  div      100

* ---- step pacing -------------------------------------------------------------
* A B source sets no breakpoint, and the loop's own charges never shorten the
* step across a DIV edge. This node carries a sine whose phase is
* pace*asinh(dt/pace_tau), with dt the time to the nearest DIV edge, so its
* frequency peaks at each edge and falls as 1/dt away from it. The truncation
* error of its charge on Cpace then holds the step to a few ps across every
* edge, rising and falling. It loads nothing, and pace=0 turns it off.
Bpace    pace     vss      V = sin({pace}*asinh(sin(2*pi*({fref}*(time - {delay})
+                            + (v(phase) + {phi0})/{ratio}))/(2*pi*{fref}*{pace_tau})))
Cpace    pace     vss      1p

.ends ring_div_model
