* =============================================================================
* loop_fitted.sp    Transistor pump and filter around the fitted ring
* =============================================================================
* Included by the decks in benches/loop, which drive cp_en, preset_en and
* preset5 to preset0 and set the parameters used here.

* ---- codes -------------------------------------------------------------------
.param trim3={floor(trim/8)}                    trim2={floor(trim/4) - 2*floor(trim/8)}
.param trim1={floor(trim/2) - 2*floor(trim/4)}  trim0={trim - 2*floor(trim/2)}
.param next_trim3={floor(next_trim/8)}                         next_trim2={floor(next_trim/4) - 2*floor(next_trim/8)}
.param next_trim1={floor(next_trim/2) - 2*floor(next_trim/4)}  next_trim0={next_trim - 2*floor(next_trim/2)}

* ---- first DIV edge ----------------------------------------------------------
* phi0 puts a DIV edge at div_first, with the ring at f(vphase) from
* phase_start on.
.param fref=250e6
.param fit_offset={fit_a0 + (vphase - fit_v0)*(fit_a1 + (vphase - fit_v0)*(fit_a2 + (vphase - fit_v0)*(fit_a3
+                  + (vphase - fit_v0)*fit_a4))) - ratio*fref}
.param phi0={-ratio*fref*(div_first - fit_delay) - fit_offset*(div_first - phase_start)}

* ---- supplies ----------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vddl     vddl     0        {vdd}

* ---- reference ---------------------------------------------------------------
Rref     ref_src  ref_in   50

* ---- trim --------------------------------------------------------------------
* The trim moves to next_trim at trim_at, as the logic's bus write does.
Vtrim3   trim3    0        PWL(0 {trim3*vdd} {trim_at} {trim3*vdd} {trim_at+20p} {next_trim3*vdd})
Vtrim2   trim2    0        PWL(0 {trim2*vdd} {trim_at} {trim2*vdd} {trim_at+20p} {next_trim2*vdd})
Vtrim1   trim1    0        PWL(0 {trim1*vdd} {trim_at} {trim1*vdd} {trim_at+20p} {next_trim1*vdd})
Vtrim0   trim0    0        PWL(0 {trim0*vdd} {trim_at} {trim0*vdd} {trim_at+20p} {next_trim0*vdd})

* ---- transistor blocks -------------------------------------------------------
* Wired as in the top, with its wire loads.
Xbias    vdd  0  nbias  pbias  bias
Xrefbuf  vdd  0  ref_in  clk_ref  refbuf
Xpfd     vdd  0  clk_ref  clk_div  up  upb  dn  dnb  pfd
Xcp      vdd  0  up  upb  dn  dnb  trim3 trim2 trim1 trim0  cp_en  nbias  pbias  cp  cp
Xlf      vdd  0  cp  vctrl  preset_en  preset5 preset4 preset3 preset2 preset1 preset0  lf
Xhdr     vdd  0  pbias  header_load
Cw1      nbias    0        {cwire*cscale}
Cw2      pbias    0        {cwire*cscale}
Cw3      up       0        {cwire*cscale}
Cw4      upb      0        {cwire*cscale}
Cw5      dn       0        {cwire*cscale}
Cw6      dnb      0        {cwire*cscale}
Cw7      cp       0        {cwire*cscale}
Cw8      vctrl    0        {cwire*cscale}

.include header_load.sp

* ---- fitted ring and divider -------------------------------------------------
Xring    vdd  0  vctrl  clk_div  ring_div_model  a0={fit_a0} a1={fit_a1} a2={fit_a2} a3={fit_a3} a4={fit_a4}
+        v0={fit_v0} ratio={ratio} next_ratio={next_ratio} ratio_at={ratio_at} delay={fit_delay} phi0={phi0}
+        cload={fit_cload} swing={vdd} start={phase_start} fref={fref}

* ---- logic inputs ------------------------------------------------------------
* One INVx4 input on each logic input cell, as in the whole loop's deck. An
* open output stopped run 1 at ff on a timestep error at a reference edge.
Xlog_ref 0 vddl clk_ref log_ref INVx4_ASAP7_75t_R
Xlog_div 0 vddl clk_div log_div INVx4_ASAP7_75t_R
Cll_ref  log_ref  0        {2.3f*cscale}
Cll_div  log_div  0        {2.3f*cscale}

* ---- start state -------------------------------------------------------------
.ic v(cp)={vstart} v(xlf.zero)={vstart} v(vctrl)={vstart}
