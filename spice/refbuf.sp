* =============================================================================
* refbuf.sp  Reference squaring buffer
* =============================================================================

.subckt refbuf vdd vss in out
.param fin_area=9.18e-16 fin_perim=54e-9 sd_perim=68e-9

* ---- devices -----------------------------------------------------------------
N1p   mid    in     vdd    vdd  pmos_lvt   l=20n   nfin=4   asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}
N1n   mid    in     vss    vss  nmos_lvt   l=20n   nfin=4   asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}
N2p   out    mid    vdd    vdd  pmos_lvt   l=20n   nfin=12  asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+sd_perim} pdej={12*fin_perim+sd_perim}  $ PFD flop and logic clock tree
N2n   out    mid    vss    vss  nmos_lvt   l=20n   nfin=12  asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+sd_perim} pdej={12*fin_perim+sd_perim}

* ---- wire load ---------------------------------------------------------------
Cw1   mid    vss    {cwire*cscale}
Cw2   out    vss    {cwire*cscale}

.ends refbuf
