* =============================================================================
* ring_dut.sp    Ring, buffers and their loads for ring benches
* =============================================================================

* ---- bias and ring -----------------------------------------------------------
* Vring only measures the ring's supply current.
Xbias   vdd   0    nbias  pbias  bias
Vring   vdd   vdd_ring  0
Xvco    vdd_ring  0  pbias  vctrl  band3 band2 band1 band0  p0 n0 p1 n1 p2 n2 p3 n3  vco
Xbuf    vdd   0    p0 n0 p1 n1 p2 n2 p3 n3  clk_i clk_q clk_ib clk_qb  tap  outbuf

* ---- serializer clock inputs -------------------------------------------------
Cser_i   clk_i   0  {5f*cscale}
Cser_q   clk_q   0  {5f*cscale}
Cser_ib  clk_ib  0  {5f*cscale}
Cser_qb  clk_qb  0  {5f*cscale}
Xser_i   0  vddl  clk_i   ser_i   INVx4_ASAP7_75t_R
Xser_q   0  vddl  clk_q   ser_q   INVx4_ASAP7_75t_R
Xser_ib  0  vddl  clk_ib  ser_ib  INVx4_ASAP7_75t_R
Xser_qb  0  vddl  clk_qb  ser_qb  INVx4_ASAP7_75t_R

* The kit cells carry no junction areas, so an open output has a pole well
* under a picosecond. The trapezoidal rule rings on it at a 4 ps step, and at ff
* the ringing stops the run on a timestep error at the next ring edge. Each
* output therefore carries its next stage, one INVx4 input (2.3 fF in the asap7
* platform's TT Liberty).
Cls_i    ser_i   0  {2.3f*cscale}
Cls_q    ser_q   0  {2.3f*cscale}
Cls_ib   ser_ib  0  {2.3f*cscale}
Cls_qb   ser_qb  0  {2.3f*cscale}

* ---- divider input -----------------------------------------------------------
* Only divbuf and the first 2/3 cell load the tap. With p low the cell divides
* by two as at N = 16, and its modulus input is held low, where it sits for
* most of each divider cycle at N = 16.
Xdivbuf  vdd  0  tap     div_in  divbuf
Xdiv     vdd  0  div_in  0  0  div_c1  div_m0  div23
Cdiv_c1  div_c1  0  {cwire*cscale}
Cdiv_m0  div_m0  0  {cwire*cscale}
