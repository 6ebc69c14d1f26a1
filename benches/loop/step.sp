Fitted loop from lock through a reference step, a trim write and a ratio write
* =============================================================================
* step.sp    Fitted loop in lock, stepped reference, ratio and trim
* =============================================================================
* Run in a folder holding corner.inc (benches/common.sh write_corner_include)
* and step.param, which overrides the defaults below. Writes step.txt.

.include corner.inc

* ---- defaults ----------------------------------------------------------------
.param ratio=20 next_ratio=20 ratio_at=1
.param trim=0 next_trim=0 trim_at=1
.param vstart=0.35
.param fit_a0=5e9 fit_a1=3e9 fit_a2=0 fit_a3=0 fit_a4=0 fit_v0=0.35
.param fit_delay=45p fit_cload=60f
.param first=1.2n edges=20 step_at=12 step_ps=20p start_ps=0
.include step.param

* ---- timing ------------------------------------------------------------------
* REF starts at first and DIV start_ps after it. From edge step_at on every
* REF edge comes step_ps later, so step_ps = 0 leaves the reference unstepped.
.param tref={1/fref}
.param div_first={first + start_ps} vphase={vstart} phase_start=1f
.param tstop={first + (edges - 1)*tref + 2n}
.param late_first={first + (step_at - 1)*tref + step_ps}

* ---- reference ---------------------------------------------------------------
* Two pulse trains in series, edges of 20 ps, the second taking over at the step.
Vref_early ref_src ref_mid PULSE(0 {vdd} {first} 20p 20p {tref/2 - 20p} {tref} {step_at - 1})
Vref_late  ref_mid 0       PULSE(0 {vdd} {late_first} 20p 20p {tref/2 - 20p} {tref} {edges - step_at + 1})

* ---- logic outputs -----------------------------------------------------------
Vcp_en   cp_en      0      {vdd}
Vpre_en  preset_en  0      0
Vpre5    preset5    0      0
Vpre4    preset4    0      0
Vpre3    preset3    0      0
Vpre2    preset2    0      0
Vpre1    preset1    0      0
Vpre0    preset0    0      0

.include ../behavioural/ring_div_model.sp
.include ../loop_fitted.sp

* ---- analysis ----------------------------------------------------------------
* chgtol=1e-16 lets the kit's gate charges, below the default 10 fC, count in
* the truncation error, so the edges and the ring's step pacing set the step
* and 16 ps binds only between them. At chgtol=1e-15 the correction at ss read
* 0.6 points above a 2 ps run, and at 1e-16 within 0.1. With the default trtol
* the trace drifted from a 2 ps run by up to 0.7 ps at an 8 ps step.
.options method=trap rshunt=1e10 chgtol=1e-16 trtol=1
.tran 1p {tstop} 0 16p

.control
set wr_singlescale
set wr_vecnames
save v(clk_ref) v(clk_div) v(vctrl) v(xlf.zero)
run
wrdata step.txt v(clk_ref) v(clk_div) v(vctrl) v(xlf.zero)
rusage everything
.endc
.end
