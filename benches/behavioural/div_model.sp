* =============================================================================
* div_model.sp    Behavioural divide-by-N with real edges
* =============================================================================

.subckt div_model vdd vss in out ratio=20 delay=10p tedge=15p level=0.35 swing=0.7

* ---- counter -----------------------------------------------------------------
Ain      [in]          [in_d]        div_in
Acount   in_d          out_d         div_count
Aout     [out_d]       [out]         div_out

* XSPICE defaults every delay to 1 ns, so each one is set here. A start count
* of 10 puts the first output edge about 2 ns in, clear of the operating point.
.model div_in    adc_bridge (in_low={level-1m} in_high={level+1m} rise_delay=1e-12 fall_delay=1e-12)
.model div_count d_fdiv     (div_factor={ratio} high_cycles={floor(ratio/2)} i_count=10
+                            rise_delay={delay} fall_delay={delay})
.model div_out   dac_bridge (out_low=0 out_high={swing} out_undef={swing/2} input_load=1e-15
+                            t_rise={tedge} t_fall={tedge})

.ends div_model
