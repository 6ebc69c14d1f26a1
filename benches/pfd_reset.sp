PFD reset pulse with aligned inputs
* =============================================================================
* pfd_reset.sp    PFD and pump at zero phase, reset width
* =============================================================================

.include "@HEADER@"
.include "@NETLIST@"

.param tref  = 1n
.param vhalf = {vdd/2}

* ---- supplies and codes -------------------------------------------------------
* The logic inputs sit on vddl, so vdd carries the IP alone.
Vdd      vdd      0        {vdd}
Vddl     vddl     0        {vdd}
Vtrim3   trim3    0        {vdd}
Vtrim2   trim2    0        0
Vtrim1   trim1    0        0
Vtrim0   trim0    0        0
Vcp_en   cp_en    0        {vdd}
Vpreset  preset   0        0
Vcode    code     0        0

* ---- reference and feedback clocks --------------------------------------------
* Both inputs come through their own refbuf from equal sources, so they reach
* the PFD together.
Vref     ref_src  0        PULSE(0 {vdd} {tref} 20p 20p {2n-20p} 4n)
Rref     ref_src  ref_in   50
Vdiv     div_src  0        PULSE(0 {vdd} {tref} 20p 20p {2n-20p} 4n)
Rdiv     div_src  div_in   50
Xrefbuf  vdd  0  ref_in  clk_ref  refbuf
Xdivbuf  vdd  0  div_in  clk_div  refbuf

* ---- detector, pump and filter ------------------------------------------------
Xbias    vdd  0  nbias  pbias  bias
Xpfd     vdd  0  clk_ref  clk_div  up  upb  dn  dnb  pfd
Xcp      vdd  0  up  upb  dn  dnb  trim3 trim2 trim1 trim0  cp_en  nbias  pbias  cp  cp
Xlf      vdd  0  cp  vctrl  preset  code code code code code code  lf

* ---- wire load ----------------------------------------------------------------
Cw1      up       0        {cwire*cscale}
Cw2      upb      0        {cwire*cscale}
Cw3      dn       0        {cwire*cscale}
Cw4      dnb      0        {cwire*cscale}
Cw5      cp       0        {cwire*cscale}
Cw6      vctrl    0        {cwire*cscale}

* ---- logic inputs -------------------------------------------------------------
Xlog_ref 0  vddl  clk_ref  log_ref  INVx4_ASAP7_75t_R
Xlog_div 0  vddl  clk_div  log_div  INVx4_ASAP7_75t_R

* ---- analysis -----------------------------------------------------------------
* The filter starts at mid window. Widths are taken at vdd/2 on the third
* edge pair, after the flops have left their power-up state.
.ic v(cp)={vdd/2} v(xlf.zero)={vdd/2} v(vctrl)={vdd/2}
.options method=trap rshunt=1e10
.tran 1p 11n 0 2p

.meas tran up_rise   when v(up)={vhalf}       rise=3
.meas tran up_fall   when v(up)={vhalf}       fall=3
.meas tran dn_rise   when v(dn)={vhalf}       rise=3
.meas tran dn_fall   when v(dn)={vhalf}       fall=3
.meas tran rst_rise  when v(xpfd.rst)={vhalf} rise=3
.meas tran rst_fall  when v(xpfd.rst)={vhalf} fall=3

.end
