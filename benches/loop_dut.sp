* =============================================================================
* loop_dut.sp    PLL top with its reference, codes and loads
* =============================================================================

* ---- supplies ----------------------------------------------------------------
* The serializer and logic inputs sit on vddl, so i(vdd) counts the IP alone.
Vdd      vdd      0        {vdd}
Vddl     vddl     0        {vdd}

* ---- reference ---------------------------------------------------------------
* The deck writes Vref on ref_src, so each run places its own edges.
Rref     ref_src  ref_in   50

* ---- codes -------------------------------------------------------------------
* Each trim and ratio bit is the logic's output flop, which may change once in a
* run: to next_trimK at trim_at and to next_ratioK at ratio_at, with a 20 ps
* edge. A run that holds its codes puts both times past its end.
Vband3   band3    0        {band3*vdd}
Vband2   band2    0        {band2*vdd}
Vband1   band1    0        {band1*vdd}
Vband0   band0    0        {band0*vdd}
Vtrim3   trim3    0        PWL(0 {trim3*vdd} {trim_at} {trim3*vdd} {trim_at+20p} {next_trim3*vdd})
Vtrim2   trim2    0        PWL(0 {trim2*vdd} {trim_at} {trim2*vdd} {trim_at+20p} {next_trim2*vdd})
Vtrim1   trim1    0        PWL(0 {trim1*vdd} {trim_at} {trim1*vdd} {trim_at+20p} {next_trim1*vdd})
Vtrim0   trim0    0        PWL(0 {trim0*vdd} {trim_at} {trim0*vdd} {trim_at+20p} {next_trim0*vdd})
Vratio3  ratio3   0        PWL(0 {ratio3*vdd} {ratio_at} {ratio3*vdd} {ratio_at+20p} {next_ratio3*vdd})
Vratio2  ratio2   0        PWL(0 {ratio2*vdd} {ratio_at} {ratio2*vdd} {ratio_at+20p} {next_ratio2*vdd})
Vratio1  ratio1   0        PWL(0 {ratio1*vdd} {ratio_at} {ratio1*vdd} {ratio_at+20p} {next_ratio1*vdd})
Vratio0  ratio0   0        PWL(0 {ratio0*vdd} {ratio_at} {ratio0*vdd} {ratio_at+20p} {next_ratio0*vdd})
Vcp_en   cp_en    0        {pump*vdd}
Vpreset  preset   0        0
Vcode    code     0        0

* ---- device under test -------------------------------------------------------
Xdut     vdd 0 ref_in band3 band2 band1 band0 trim3 trim2 trim1 trim0
+        ratio3 ratio2 ratio1 ratio0 cp_en preset code code code code code code
+        clk_i clk_q clk_ib clk_qb clk_ref clk_div clk_tap  bobriq

* ---- serializer clock inputs -------------------------------------------------
Cser_i   clk_i    0        {5f*cscale}
Cser_q   clk_q    0        {5f*cscale}
Cser_ib  clk_ib   0        {5f*cscale}
Cser_qb  clk_qb   0        {5f*cscale}
Xser_i   0 vddl clk_i   ser_i   INVx4_ASAP7_75t_R
Xser_q   0 vddl clk_q   ser_q   INVx4_ASAP7_75t_R
Xser_ib  0 vddl clk_ib  ser_ib  INVx4_ASAP7_75t_R
Xser_qb  0 vddl clk_qb  ser_qb  INVx4_ASAP7_75t_R

* ---- logic inputs ------------------------------------------------------------
Xlog_ref 0 vddl clk_ref log_ref INVx4_ASAP7_75t_R
Xlog_div 0 vddl clk_div log_div INVx4_ASAP7_75t_R
Xlog_tap 0 vddl clk_tap log_tap INVx4_ASAP7_75t_R

* ---- loads of the input cells ------------------------------------------------
* The kit cells carry no junction areas, so an open output has a pole well
* under a picosecond. The trapezoidal rule rings on it at a 4 ps step, and at ff
* the ringing stops the run on a timestep error at the next clock edge. Each
* output therefore carries its next stage, one INVx4 input (2.3 fF in the asap7
* platform's TT Liberty).
Cls_i    ser_i    0        {2.3f*cscale}
Cls_q    ser_q    0        {2.3f*cscale}
Cls_ib   ser_ib   0        {2.3f*cscale}
Cls_qb   ser_qb   0        {2.3f*cscale}
Cll_ref  log_ref  0        {2.3f*cscale}
Cll_div  log_div  0        {2.3f*cscale}
Cll_tap  log_tap  0        {2.3f*cscale}

* ---- start state -------------------------------------------------------------
* The filter starts at vstart by .ic rather than by the preset switches, which
* saves the 32 ns preset phase in every run. The ring nodes are held in a
* travelling state so that the ring runs from the first step. The divider cells
* start in the state whose first output period is already N long. From the state
* that the operating point gives, the first period at ss held 12 ring cycles,
* which put run 2 out of lock before its cycles in lock.
.ic v(xdut.cp)={vstart} v(xdut.xlf.zero)={vstart} v(xdut.vctrl)={vstart}
+   v(xdut.p0)={vdd} v(xdut.p1)=0 v(xdut.p2)={vdd} v(xdut.p3)=0
+   v(xdut.n0)=0 v(xdut.n1)={vdd} v(xdut.n2)=0 v(xdut.n3)={vdd}
+   v(xdut.xdiv.x0.ab)={vdd} v(xdut.xdiv.x0.mb)={vdd} v(xdut.xdiv.x0.xa)=0 v(xdut.xdiv.x0.ya)={vdd} v(xdut.xdiv.x0.xm)={vdd} v(xdut.xdiv.x0.ym)={vdd}
+   v(xdut.xdiv.x1.ab)={vdd} v(xdut.xdiv.x1.mb)={vdd} v(xdut.xdiv.x1.xa)=0 v(xdut.xdiv.x1.ya)={vdd} v(xdut.xdiv.x1.xm)={vdd} v(xdut.xdiv.x1.ym)={vdd}
+   v(xdut.xdiv.x2.ab)={vdd} v(xdut.xdiv.x2.mb)={vdd} v(xdut.xdiv.x2.xa)=0 v(xdut.xdiv.x2.ya)={vdd} v(xdut.xdiv.x2.xm)={vdd} v(xdut.xdiv.x2.ym)={vdd}
+   v(xdut.xdiv.x3.ab)={vdd} v(xdut.xdiv.x3.mb)={vdd} v(xdut.xdiv.x3.xa)=0 v(xdut.xdiv.x3.ya)={vdd} v(xdut.xdiv.x3.xm)={vdd} v(xdut.xdiv.x3.ym)={vdd}
