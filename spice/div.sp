* =============================================================================
* div.sp          Four-cell 2/3 modulus chain, N = 16 + p
* =============================================================================

.subckt div vdd vss in p3 p2 p1 p0 out tap8
.param fin_area=9.18e-16 fin_perim=54e-9 sd_perim=68e-9

* ---- modulus chain ----------------------------------------------------------
X0    vdd  vss  in   p0  m1   c1  m0  div23
X1    vdd  vss  c1   p1  m2   c2  m1  div23
X2    vdd  vss  c2   p2  m3   c3  m2  div23
X3    vdd  vss  c3   p3  vdd  c4  m3  div23

* ---- output buffer ----------------------------------------------------------
* out follows the first cell's modulus flop, so its rising edge is timed by
* the input clock alone. The pulse is one input period wide.
Nop1  ob     m0     vdd  vdd  pmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Non1  ob     m0     vss  vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nop2  out    ob     vdd  vdd  pmos_rvt  l=20n  nfin=4  asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}
Non2  out    ob     vss  vss  nmos_rvt  l=20n  nfin=4  asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}

* ---- counter tap buffer -----------------------------------------------------
Ntp1  tb     c3     vdd  vdd  pmos_rvt  l=20n  nfin=1  asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Ntn1  tb     c3     vss  vss  nmos_rvt  l=20n  nfin=1  asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Ntp2  tap8   tb     vdd  vdd  pmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Ntn2  tap8   tb     vss  vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}

* ---- wire load --------------------------------------------------------------
Cwc1     c1     vss   {cwire*cscale}
Cwc2     c2     vss   {cwire*cscale}
Cwc3     c3     vss   {cwire*cscale}
Cwc4     c4     vss   {cwire*cscale}
Cwm0     m0     vss   {cwire*cscale}
Cwm1     m1     vss   {cwire*cscale}
Cwm2     m2     vss   {cwire*cscale}
Cwm3     m3     vss   {cwire*cscale}
Cwob     ob     vss   {cwire*cscale}
Cwout    out    vss   {cwire*cscale}
Cwtb     tb     vss   {cwire*cscale}
Cwtap8   tap8   vss   {cwire*cscale}

.ends div
