* =============================================================================
* loop_model.sp    Behavioural loop around the transistor filter
* =============================================================================

* ---- supply and reference ----------------------------------------------------
* The reference is a tanh of a sine rather than a PULSE, because the PULSE
* breakpoints next to XSPICE events stalled the time step in this loop.
Vdd      vdd      0        {vdd}
Bref     ref_src  0        V = {vdd}*0.5*(1 + tanh(40*sin(2*pi*250e6*(time - {tref}))))
Rref     ref_src  ref      50
Cref     ref      0        {1f*cscale}

* ---- loop --------------------------------------------------------------------
Xpfd     vdd 0 ref div up dn            pfd_model   level={vdd/2} swing={vdd}
Xpump    vdd 0 up dn cp                 pump_model  icp={icp} swing={vdd}
Xlf      vdd 0 cp vctrl 0 0 0 0 0 0 0   lf
Xring    vdd 0 vctrl clk phase          ring_model  f0={f0} v0={vdd/2} kvco={kvco}
Xdiv     vdd 0 clk div                  div_model   ratio={ratio} level={vdd/2} swing={vdd}

* ---- start state -------------------------------------------------------------
.ic v(xlf.zero)={vdd/2} v(cp)={vdd/2} v(vctrl)={vdd/2}
