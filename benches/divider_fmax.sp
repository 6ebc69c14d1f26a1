Divider at @FREQ@ GHz, ratio @RATIO@
* =============================================================================
* divider_fmax.sp    Source-driven divider at one frequency and ratio
* =============================================================================

.include "@HEADER@"
.include "@NETLIST@"

.param fin    = {@FREQ@*1g}
.param period = {1/fin}

* ---- supplies and ratio -------------------------------------------------------
* The logic inputs sit on vddl, so vdd carries the divider path alone.
Vdd     vdd    0  {vdd}
Vddl    vddl   0  {vdd}
Vp3     p3     0  @P3@
Vp2     p2     0  @P2@
Vp1     p1     0  @P1@
Vp0     p0     0  @P0@

* ---- input clock --------------------------------------------------------------
* The edges take an eighth of a period, slower than those of the tap inverter
* in outbuf (about 5% of a period from 10 to 90% at the top of band 0, tt),
* and the resistor stands for that inverter's output resistance.
Vclk    src    0  PULSE(0 {vdd} {period/4} {period/8} {period/8} {3*period/8} {period})
Rclk    src    tap  2k
Ctap    tap    0  {cwire*cscale}

* ---- divider path -------------------------------------------------------------
Xdivbuf  vdd  0  tap     div_in  divbuf
Xdiv     vdd  0  div_in  p3 p2 p1 p0  div_out  div_tap8  div

* ---- PFD and logic inputs -----------------------------------------------------
Cpfd     div_out   0  {1f*cscale}
Xlog_div 0  vddl  div_out   log_div  INVx4_ASAP7_75t_R
Xlog_tap 0  vddl  div_tap8  log_tap  INVx4_ASAP7_75t_R

* ---- analysis -----------------------------------------------------------------
* The cells start from a set state, which puts the first output edge about 14
* input cycles in. The chain also starts from any other state, all nodes at
* 0 V included, but then divides correctly only from its third output period,
* and the window would be longer. rshunt gives the dynamic nodes a DC path,
* without which the operating point fails at ff. quit keeps batch ngspice from
* running the analysis a second time for a .meas line.
.ic v(xdiv.x0.ab)={vdd} v(xdiv.x0.mb)={vdd} v(xdiv.x0.xa)=0 v(xdiv.x0.ya)={vdd} v(xdiv.x0.xm)={vdd} v(xdiv.x0.ym)={vdd}
+   v(xdiv.x1.ab)={vdd} v(xdiv.x1.mb)={vdd} v(xdiv.x1.xa)=0 v(xdiv.x1.ya)={vdd} v(xdiv.x1.xm)={vdd} v(xdiv.x1.ym)={vdd}
+   v(xdiv.x2.ab)={vdd} v(xdiv.x2.mb)={vdd} v(xdiv.x2.xa)=0 v(xdiv.x2.ya)={vdd} v(xdiv.x2.xm)={vdd} v(xdiv.x2.ym)={vdd}
+   v(xdiv.x3.ab)={vdd} v(xdiv.x3.mb)={vdd} v(xdiv.x3.xa)=0 v(xdiv.x3.ya)={vdd} v(xdiv.x3.xm)={vdd} v(xdiv.x3.ym)={vdd}
.options method=trap xmu=0.4 rshunt=1e10@AUTOSTOP@
@STOP@
.tran 1p @TSTOP@ 0 @TMAX@

.control
set wr_singlescale
set wr_vecnames
run
wrdata divider.dat v(div_in) v(div_out)
rusage everything
quit
.endc
.end
