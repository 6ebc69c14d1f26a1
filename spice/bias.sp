* =============================================================================
* bias.sp    Beta-multiplier reference with start-up
* =============================================================================
*
* Mirror units for 16.5 uA at tt, 1:1:
*   nbias   nmos_slvt  l=60n  nfin=8   source at vss
*   pbias   pmos_slvt  l=120n nfin=32  source at vdd
* Keep the mirror drain above about 0.12 V from its rail, since the units sit
* near weak inversion.

.subckt bias vdd vss nbias pbias
.param fin_area=9.18e-16 fin_perim=54e-9 sd_perim=68e-9

* ---- core --------------------------------------------------------------------
Nn1   nbias  nbias  vss    vss  nmos_slvt  l=60n  nfin=8
+     asej={8*fin_area}  adej={8*fin_area}  psej={8*fin_perim+sd_perim}  pdej={8*fin_perim+sd_perim}
Nn2   pbias  nbias  src    vss  nmos_slvt  l=60n  nfin=32
+     asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}  $ 4x unit sets the beta ratio
Np1   nbias  pbias  vdd    vdd  pmos_slvt  l=120n nfin=32
+     asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Np2   pbias  pbias  vdd    vdd  pmos_slvt  l=120n nfin=32
+     asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}  $ large to hold the header's mirror offset near 2.7 mV
Rs    src    vss    {4.2k*rscale}

* ---- start-up ----------------------------------------------------------------
* The pull-up is a long, starved device so that the sense node falls well
* below nbias once the core conducts. It draws a fraction of a microamp.
Nsp   start  vss    vdd    vdd  pmos_rvt   l=400n nfin=1
+     asej={1*fin_area}  adej={1*fin_area}  psej={1*fin_perim+sd_perim}  pdej={1*fin_perim+sd_perim}
Nsn   start  nbias  vss    vss  nmos_slvt  l=20n  nfin=4
+     asej={4*fin_area}  adej={4*fin_area}  psej={4*fin_perim+sd_perim}  pdej={4*fin_perim+sd_perim}
Nsk   pbias  start  nbias  vss  nmos_lvt   l=20n  nfin=1
+     asej={1*fin_area}  adej={1*fin_area}  psej={1*fin_perim+sd_perim}  pdej={1*fin_perim+sd_perim}  $ kick from pbias into nbias

* ---- decoupling --------------------------------------------------------------
Cnb   nbias  vss    {100f*cscale}
Cpb   pbias  vss    {1p*cscale}     $ to ground, so a supply ramp finds the ring's header on

* ---- wire load ---------------------------------------------------------------
Cw1   nbias  vss    {cwire*cscale}
Cw2   pbias  vss    {cwire*cscale}
Cw3   src    vss    {cwire*cscale}
Cw4   start  vss    {cwire*cscale}

.ends bias
