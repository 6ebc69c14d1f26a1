* =============================================================================
* ring_model.sp    Behavioural ring oscillator, linear in vctrl
* =============================================================================

.subckt ring_model vdd vss vctrl out phase f0=5e9 v0=0.35 kvco=1.8e9 phi0=0 sharp=4

* ---- excess phase ------------------------------------------------------------
* The node holds the phase in cycles beyond f0*time, so it stays small and
* keeps its precision over a long run. The u(time) factor keeps the operating
* point at zero phase, since the leak resistor alone would put it at teravolts.
Bphase   vss      phase    I = {kvco}*(v(vctrl,vss) - {v0})*u(time)
Cphase   phase    vss      1
Rphase   phase    vss      1e15

* ---- output ------------------------------------------------------------------
* A tanh of the sine gives edges of about 1/(2*pi*f0*sharp) with no jitter
* from the time step.
Bout     out      vss      V = v(vdd,vss)*0.5*(1 + tanh({sharp}*sin(2*pi*({f0}*time + v(phase) + {phi0}))))

.ends ring_model
