* =============================================================================
* pfd_model.sp    Behavioural tri-state phase-frequency detector
* =============================================================================

.subckt pfd_model vdd vss ref div up dn level=0.35 swing=0.7 treset=40p tclk=10p tedge=10p

* ---- flip-flops --------------------------------------------------------------
Aref     [ref div]     [ref_d div_d] pfd_in
Ahigh    high          pfd_high
Aup      high  ref_d  null  reset  up_d  upb_d  pfd_flop
Adn      high  div_d  null  reset  dn_d  dnb_d  pfd_flop

* ---- reset path --------------------------------------------------------------
Areset   [up_d dn_d]   reset         pfd_and

* ---- outputs -----------------------------------------------------------------
Aout     [up_d dn_d]   [up dn]       pfd_out

* The flop adds rise_delay after clk_delay, and both default to 1 ns.
.model pfd_in    adc_bridge (in_low={level-1m} in_high={level+1m} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_high  d_pullup   (load=1e-15)
.model pfd_flop  d_dff      (clk_delay={tclk} reset_delay={tclk} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model pfd_and   d_and      (rise_delay={treset} fall_delay=1e-12)
.model pfd_out   dac_bridge (out_low=0 out_high={swing} out_undef={swing/2} input_load=1e-15
+                            t_rise={tedge} t_fall={tedge})

.ends pfd_model
