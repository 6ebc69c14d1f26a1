* =============================================================================
* bobriq.sp    PLL top, analog blocks wired
* =============================================================================

.subckt bobriq vdd vss ref_in band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ ratio3 ratio2 ratio1 ratio0 cp_en preset_en preset5 preset4 preset3 preset2 preset1 preset0
+ clk_i clk_q clk_ib clk_qb clk_ref clk_div clk_tap

* ---- bias and reference ------------------------------------------------------
Xbias    vdd  vss  nbias  pbias  bias
Xrefbuf  vdd  vss  ref_in  clk_ref  refbuf

* ---- detector and pump -------------------------------------------------------
Xpfd     vdd  vss  clk_ref  clk_div  up  upb  dn  dnb  pfd
Xcp      vdd  vss  up  upb  dn  dnb  trim3 trim2 trim1 trim0  cp_en  nbias  pbias  cp  cp

* ---- filter ------------------------------------------------------------------
Xlf      vdd  vss  cp  vctrl  preset_en  preset5 preset4 preset3 preset2 preset1 preset0  lf

* ---- ring and buffers --------------------------------------------------------
Xvco     vdd  vss  pbias  vctrl  band3 band2 band1 band0  p0 n0 p1 n1 p2 n2 p3 n3  vco
Xoutbuf  vdd  vss  p0 n0 p1 n1 p2 n2 p3 n3  clk_i clk_q clk_ib clk_qb  tap  outbuf

* ---- divider -----------------------------------------------------------------
Xdivbuf  vdd  vss  tap  div_in  divbuf
Xdiv     vdd  vss  div_in  ratio3 ratio2 ratio1 ratio0  clk_div  clk_tap  div

* ---- wire load ---------------------------------------------------------------
Cw1      nbias    vss  {cwire*cscale}
Cw2      pbias    vss  {cwire*cscale}
Cw3      up       vss  {cwire*cscale}
Cw4      upb      vss  {cwire*cscale}
Cw5      dn       vss  {cwire*cscale}
Cw6      dnb      vss  {cwire*cscale}
Cw7      cp       vss  {cwire*cscale}
Cw8      vctrl    vss  {cwire*cscale}
Cw9      p0       vss  {cwire*cscale}
Cw10     n0       vss  {cwire*cscale}
Cw11     p1       vss  {cwire*cscale}
Cw12     n1       vss  {cwire*cscale}
Cw13     p2       vss  {cwire*cscale}
Cw14     n2       vss  {cwire*cscale}
Cw15     p3       vss  {cwire*cscale}
Cw16     n3       vss  {cwire*cscale}
Cw17     tap      vss  {cwire*cscale}
Cw18     div_in   vss  {cwire*cscale}

.ends bobriq
