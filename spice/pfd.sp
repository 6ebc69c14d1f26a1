* =============================================================================
* pfd.sp     Tri-state TSPC phase-frequency detector
* =============================================================================

.subckt pfd vdd vss ref div up upb dn dnb
.param fin_area=9.18e-16 fin_perim=54e-9 sd_perim=68e-9

* ---- ref flop ----------------------------------------------------------------
Nup1  ut1    rst    vdd    vdd  pmos_lvt   l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nup2  u1     ref    ut1    vdd  pmos_lvt   l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nun1  u1     rst    vss    vss  nmos_lvt   l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nup3  u2     u1     vdd    vdd  pmos_lvt   l=20n   nfin=4   asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}  $ fast reset of the output node
Nun2  u2     ref    ut2    vss  nmos_lvt   l=20n   nfin=4   asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}
Nun3  ut2    u1     vss    vss  nmos_lvt   l=20n   nfin=4   asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}
* The output node floats while the clock is low. Hold it high when idle, since
* at ff it powered up near mid-rail and the flop started half set.
Nuk   u2     ue     vdd    vdd  pmos_lvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}  $ idle keeper, weak against the stack

* ---- up drivers --------------------------------------------------------------
Nui1p ue     u2     vdd    vdd  pmos_slvt  l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nui1n ue     u2     vss    vss  nmos_slvt  l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nui2p um     ue     vdd    vdd  pmos_slvt  l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nui2n um     ue     vss    vss  nmos_slvt  l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nuop  up     um     vdd    vdd  pmos_slvt  l=20n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}  $ drives the pump switch gates
Nuon  up     um     vss    vss  nmos_slvt  l=20n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nubp  upb    ue     vdd    vdd  pmos_slvt  l=20n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nubn  upb    ue     vss    vss  nmos_slvt  l=20n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}

* ---- div flop ----------------------------------------------------------------
Ndp1  dt1    rst    vdd    vdd  pmos_lvt   l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Ndp2  d1     div    dt1    vdd  pmos_lvt   l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Ndn1  d1     rst    vss    vss  nmos_lvt   l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Ndp3  d2     d1     vdd    vdd  pmos_lvt   l=20n   nfin=4   asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}  $ fast reset of the output node
Ndn2  d2     div    dt2    vss  nmos_lvt   l=20n   nfin=4   asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}
Ndn3  dt2    d1     vss    vss  nmos_lvt   l=20n   nfin=4   asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}
Ndk   d2     de     vdd    vdd  pmos_lvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}  $ idle keeper, weak against the stack

* ---- dn drivers --------------------------------------------------------------
Ndi1p de     d2     vdd    vdd  pmos_slvt  l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Ndi1n de     d2     vss    vss  nmos_slvt  l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Ndi2p dm     de     vdd    vdd  pmos_slvt  l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Ndi2n dm     de     vss    vss  nmos_slvt  l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Ndop  dn     dm     vdd    vdd  pmos_slvt  l=20n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}  $ drives the pump switch gates
Ndon  dn     dm     vss    vss  nmos_slvt  l=20n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Ndbp  dnb    de     vdd    vdd  pmos_slvt  l=20n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Ndbn  dnb    de     vss    vss  nmos_slvt  l=20n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}

* ---- reset path --------------------------------------------------------------
Nap1  rn     ue     vdd    vdd  pmos_slvt  l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nap2  rn     de     vdd    vdd  pmos_slvt  l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nan1  rn     ue     at     vss  nmos_slvt  l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nan2  at     de     vss    vss  nmos_slvt  l=20n   nfin=2   asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
* The rising edge of rst is starved by a device biased from a fixed third of
* vdd, so that its current rises with temperature and offsets the gate-delay
* spread of the rest of the reset loop. The NAND drives this inverter directly,
* since each plain gate in the loop adds to the corner spread of the pulse.
Nrp   rst    rn     rs     vdd  pmos_slvt  l=20n   nfin=4   asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}
Nrn   rst    rn     vss    vss  nmos_slvt  l=20n   nfin=4   asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}
Nss   rs     vst    vdd    vdd  pmos_slvt  l=20n   nfin=16  asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+sd_perim} pdej={16*fin_perim+sd_perim}  $ starve

* ---- starve bias -------------------------------------------------------------
Rt    vdd    vst    {47k*rscale}
Rb    vst    vss    {93k*rscale}
Cst   vst    vdd    {20f*cscale}

* ---- wire load ---------------------------------------------------------------
Cw1   u1     vss    {cwire*cscale}
Cw2   u2     vss    {cwire*cscale}
Cw3   ut1    vss    {cwire*cscale}
Cw4   ut2    vss    {cwire*cscale}
Cw5   ue     vss    {cwire*cscale}
Cw6   um     vss    {cwire*cscale}
Cw7   d1     vss    {cwire*cscale}
Cw8   d2     vss    {cwire*cscale}
Cw9   dt1    vss    {cwire*cscale}
Cw10  dt2    vss    {cwire*cscale}
Cw11  de     vss    {cwire*cscale}
Cw12  dm     vss    {cwire*cscale}
Cw13  up     vss    {cwire*cscale}
Cw14  upb    vss    {cwire*cscale}
Cw15  dn     vss    {cwire*cscale}
Cw16  dnb    vss    {cwire*cscale}
Cw17  rn     vss    {cwire*cscale}
Cw18  at     vss    {cwire*cscale}
Cw19  rs     vss    {cwire*cscale}
Cw20  rst    vss    {cwire*cscale}
Cw21  vst    vss    {cwire*cscale}

.ends pfd
