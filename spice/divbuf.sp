* =============================================================================
* divbuf.sp       Divider clock buffer, two inverters
* =============================================================================

.subckt divbuf vdd vss in out
.param fin_area=9.18e-16 fin_perim=54e-9 sd_perim=68e-9

* ---- devices ----------------------------------------------------------------
Np1   mid    in     vdd  vdd  pmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nn1   mid    in     vss  vss  nmos_rvt  l=20n  nfin=2  asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Np2   out    mid    vdd  vdd  pmos_rvt  l=20n  nfin=4  asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}
Nn2   out    mid    vss  vss  nmos_rvt  l=20n  nfin=4  asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}

* ---- wire load --------------------------------------------------------------
Cwmid   mid   vss   {cwire*cscale}
Cwout   out   vss   {cwire*cscale}

.ends divbuf
