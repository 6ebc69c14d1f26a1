Divider at band @BAND@, ring supply @VRING@ V, ratio @RATIO@
* =============================================================================
* divider_fmax.sp    Ring-driven divider at one setting and ratio
* =============================================================================

.include "@HEADER@"
.include "@NETLIST@"

* ---- supplies and controls ----------------------------------------------------
* The vco and its bias run from their own supply, so that the ring can be driven
* above its window while the buffers and the divider stay at vdd.
Vdd     vdd    0  {vdd}
Vring   vring  0  @VRING@
Vddl    vddl   0  {vdd}
Vctrl   vctrl  0  @VCTRL@
Vband3  band3  0  @B3@
Vband2  band2  0  @B2@
Vband1  band1  0  @B1@
Vband0  band0  0  @B0@
Vp3     p3     0  @P3@
Vp2     p2     0  @P2@
Vp1     p1     0  @P1@
Vp0     p0     0  @P0@

* ---- ring and output buffer ---------------------------------------------------
Xbias   vring  0  nbias  pbias  bias
Xvco    vring  0  pbias  vctrl  band3 band2 band1 band0  p0r n0r p1r n1r p2r n2r p3r n3r  vco
Xbuf    vdd    0  p0r n0r p1r n1r p2r n2r p3r n3r  clk_i clk_q clk_ib clk_qb  tap  outbuf

* ---- serializer clock inputs --------------------------------------------------
Cser_i   clk_i   0  {5f*cscale}
Cser_q   clk_q   0  {5f*cscale}
Cser_ib  clk_ib  0  {5f*cscale}
Cser_qb  clk_qb  0  {5f*cscale}
Xser_i   0  vddl  clk_i   ser_i   INVx4_ASAP7_75t_R
Xser_q   0  vddl  clk_q   ser_q   INVx4_ASAP7_75t_R
Xser_ib  0  vddl  clk_ib  ser_ib  INVx4_ASAP7_75t_R
Xser_qb  0  vddl  clk_qb  ser_qb  INVx4_ASAP7_75t_R

* ---- divider path ------------------------------------------------------------
Xdivbuf  vdd  0  tap     div_in  divbuf
Xdiv     vdd  0  div_in  p3 p2 p1 p0  div_out  div_tap8  div

* ---- PFD and counter inputs ---------------------------------------------------
Cpfd     div_out   0  {1f*cscale}
Ccount   div_tap8  0  {1f*cscale}

* ---- analysis ----------------------------------------------------------------
* The operating point is solved with the ring held in a travelling state, and
* the divider cells start from their own initial state. rshunt gives the
* dynamic nodes a DC path, without which the operating point fails at ff. The
* options are those of the ring table, so f_req is measured the same way.
.ic v(p0r)={@VRING@} v(p1r)=0 v(p2r)={@VRING@} v(p3r)=0 v(n0r)=0 v(n1r)={@VRING@} v(n2r)=0 v(n3r)={@VRING@}
.options method=trap xmu=0.4 rshunt=1e10
.tran 1p @TSTOP@ 0 @TMAX@

.control
set wr_singlescale
set wr_vecnames
run
wrdata divider.dat v(div_in) v(div_out)
rusage everything
.endc
.end
