* =============================================================================
* div23.sp        TSPC 2/3 cell (clk p modin fo modout)
* =============================================================================

.subckt div23 vdd vss clk p modin fo modout
.param fin_area=9.18e-16 fin_perim=54e-9 sd_perim=68e-9

* ---- prescaler flop ---------------------------------------------------------
* The swallow term is modout and p, taken from the modulus flop of the same
* cell, so no third flop is needed. The clock device sits next to the dynamic
* node in the first and third stages. This keeps the stack nodes from sharing
* charge with it, which made the slower cells lose state.
Nap1  xa     clk    sa   vdd  pmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nap2  sa     ab     vdd  vdd  pmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nap3  ua     mb     vdd  vdd  pmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nap4  sa     pb     ua   vdd  pmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nan1  xa     ab     da   vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nan2  da     mb     vss  vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nan3  da     pb     vss  vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nap5  ya     clk    vdd  vdd  pmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nan4  ya     xa     ea   vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nan5  ea     clk    vss  vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nap6  ab     ya     vdd  vdd  pmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nan6  ab     clk    fa   vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nan7  fa     ya     vss  vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}

* ---- modulus flop -----------------------------------------------------------
Nmp1  xm     clk    sm   vdd  pmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nmp2  sm     modin  vdd  vdd  pmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nmp3  sm     fo     vdd  vdd  pmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nmn1  xm     modin  dm   vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nmn2  dm     fo     vss  vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nmp5  ym     clk    vdd  vdd  pmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nmn4  ym     xm     em   vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nmn5  em     clk    vss  vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nmp6  mb     ym     vdd  vdd  pmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nmn6  mb     clk    fm   vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nmn7  fm     ym     vss  vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}

* ---- output inverters -------------------------------------------------------
Nop   fo     ab     vdd  vdd  pmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Non   fo     ab     vss  vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nqp   modout mb     vdd  vdd  pmos_rvt  l=20n  nfin=1  asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nqn   modout mb     vss  vss  nmos_rvt  l=20n  nfin=1  asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Npp   pb     p      vdd  vdd  pmos_rvt  l=20n  nfin=1  asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Npn   pb     p      vss  vss  nmos_rvt  l=20n  nfin=1  asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}

* ---- wire load --------------------------------------------------------------
Cwsa       sa       vss   {cwire*cscale}
Cwua       ua       vss   {cwire*cscale}
Cwxa       xa       vss   {cwire*cscale}
Cwda       da       vss   {cwire*cscale}
Cwya       ya       vss   {cwire*cscale}
Cwea       ea       vss   {cwire*cscale}
Cwab       ab       vss   {cwire*cscale}
Cwfa       fa       vss   {cwire*cscale}
Cwsm       sm       vss   {cwire*cscale}
Cwxm       xm       vss   {cwire*cscale}
Cwdm       dm       vss   {cwire*cscale}
Cwym       ym       vss   {cwire*cscale}
Cwem       em       vss   {cwire*cscale}
Cwmb       mb       vss   {cwire*cscale}
Cwfm       fm       vss   {cwire*cscale}
Cwfo       fo       vss   {cwire*cscale}
Cwmodout   modout   vss   {cwire*cscale}
Cwpb       pb       vss   {cwire*cscale}

.ends div23
