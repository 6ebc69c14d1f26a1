* =============================================================================
* outbuf.sp    First-stage inverters and quadrature clock drivers
* =============================================================================

.subckt outbuf vdd vss p0 n0 p1 n1 p2 n2 p3 n3 clk_i clk_q clk_ib clk_qb tap
.param fin_area=9.18e-16 fin_perim=54e-9 sd_perim=68e-9

* ---- first stage ------------------------------------------------------------
* Every ring node gets the same inverter, so the ring sees a symmetric load.
* The p1 inverter is the tap for divbuf.
Nfn_p0    fp0     p0      vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}  $ four times the first cut, which halves each offset's share of the I/Q error
Nfp_p0    fp0     p0      vdd   vdd  pmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Nfn_n0    fn0     n0      vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Nfp_n0    fn0     n0      vdd   vdd  pmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Nfn_p1    tap     p1      vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Nfp_p1    tap     p1      vdd   vdd  pmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Nfn_n1    fn1     n1      vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Nfp_n1    fn1     n1      vdd   vdd  pmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Nfn_p2    fp2     p2      vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Nfp_p2    fp2     p2      vdd   vdd  pmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Nfn_n2    fn2     n2      vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Nfp_n2    fn2     n2      vdd   vdd  pmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Nfn_p3    fp3     p3      vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Nfp_p3    fp3     p3      vdd   vdd  pmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Nfn_n3    fn3     n3      vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Nfp_n3    fn3     n3      vdd   vdd  pmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}

* ---- clock drivers ----------------------------------------------------------
Ndn_i     clk_i   fp0     vss   vss  nmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}  $ four times the first cut; its own load outweighs INVx4 and 5 fF
Ndp_i     clk_i   fp0     vdd   vdd  pmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}
Ndn_q     clk_q   fp2     vss   vss  nmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}
Ndp_q     clk_q   fp2     vdd   vdd  pmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}
Ndn_ib    clk_ib  fn0     vss   vss  nmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}
Ndp_ib    clk_ib  fn0     vdd   vdd  pmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}
Ndn_qb    clk_qb  fn2     vss   vss  nmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}
Ndp_qb    clk_qb  fn2     vdd   vdd  pmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}

* ---- wire load --------------------------------------------------------------
Cw1     fp0    vss    {cwire*cscale}
Cw2     fn0    vss    {cwire*cscale}
Cw3     tap    vss    {cwire*cscale}
Cw4     fn1    vss    {cwire*cscale}
Cw5     fp2    vss    {cwire*cscale}
Cw6     fn2    vss    {cwire*cscale}
Cw7     fp3    vss    {cwire*cscale}
Cw8     fn3    vss    {cwire*cscale}
Cw9     clk_i  vss    {cwire*cscale}
Cw10    clk_q  vss    {cwire*cscale}
Cw11    clk_ib vss    {cwire*cscale}
Cw12    clk_qb vss    {cwire*cscale}

.ends outbuf
