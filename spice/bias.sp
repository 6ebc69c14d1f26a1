* =============================================================================
* bias.sp    Beta-multiplier and CTAT leg with start-up
* =============================================================================
*
* Mirror units for 16.5 uA at tt and 25 C, 1:1:
*   nbias   nmos_slvt  l=60n  nfin=8   source at vss
*   pbias   pmos_slvt  l=120n nfin=32  source at vdd
* The unit is the sum of a PTAT current from the core and a CTAT current, a
* gate-source voltage over Rc. Rs and Rc are the same kind, so the unit times
* R holds within about 2% from -40 to 125 C at each corner.

.subckt bias vdd vss nbias pbias
.param fin_area=9.18e-16 fin_perim=54e-9 sd_perim=68e-9

* ---- PTAT core ---------------------------------------------------------------
* A ratio of 8 at 6.4 uA keeps both NMOS deep in weak inversion, so the
* voltage across Rs stays near n kT/q ln 8 when rscale moves the current.
Nn1   ncore  ncore  vss    vss  nmos_slvt  l=60n  nfin=16
+     asej={16*fin_area}  adej={16*fin_area}  psej={16*fin_perim+sd_perim}  pdej={16*fin_perim+sd_perim}
Nn2   pcore  ncore  src    vss  nmos_slvt  l=60n  nfin=128
+     asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+sd_perim} pdej={128*fin_perim+sd_perim}
Np1   ncore  pcore  vdd    vdd  pmos_slvt  l=120n nfin=32
+     asej={32*fin_area}  adej={32*fin_area}  psej={32*fin_perim+sd_perim}  pdej={32*fin_perim+sd_perim}
Np3   pcore  pcore  vdd    vdd  pmos_slvt  l=120n nfin=32
+     asej={32*fin_area}  adej={32*fin_area}  psej={32*fin_perim+sd_perim}  pdej={32*fin_perim+sd_perim}
Rs    src    vss    {10.3k*rscale}

* ---- CTAT leg ----------------------------------------------------------------
* Nct holds its own gate-source voltage across Rc, and Ncp passes the current
* of Rc into nbias. Nct runs at 0.13 uA a fin, deep in weak inversion, where
* its voltage falls fastest with temperature against its corner spread.
Rc    vdd    ctat   {19k*rscale}
Nct   sense  ctat   vdd    vdd  pmos_slvt  l=60n  nfin=128
+     asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+sd_perim} pdej={128*fin_perim+sd_perim}
Ncs   sense  nbias  vss    vss  nmos_slvt  l=60n  nfin=8
+     asej={8*fin_area}   adej={8*fin_area}   psej={8*fin_perim+sd_perim}   pdej={8*fin_perim+sd_perim}   $ one unit
Ncp   nbias  sense  ctat   vdd  pmos_slvt  l=60n  nfin=16
+     asej={16*fin_area}  adej={16*fin_area}  psej={16*fin_perim+sd_perim}  pdej={16*fin_perim+sd_perim}

* ---- output mirrors ----------------------------------------------------------
Npt   nbias  pcore  vdd    vdd  pmos_slvt  l=120n nfin=32
+     asej={32*fin_area}  adej={32*fin_area}  psej={32*fin_perim+sd_perim}  pdej={32*fin_perim+sd_perim}  $ PTAT share, 1:1
Nn0   nbias  nbias  vss    vss  nmos_slvt  l=60n  nfin=8
+     asej={8*fin_area}   adej={8*fin_area}   psej={8*fin_perim+sd_perim}   pdej={8*fin_perim+sd_perim}
Nn3   pbias  nbias  vss    vss  nmos_slvt  l=60n  nfin=8
+     asej={8*fin_area}   adej={8*fin_area}   psej={8*fin_perim+sd_perim}   pdej={8*fin_perim+sd_perim}
Np2   pbias  pbias  vdd    vdd  pmos_slvt  l=120n nfin=32
+     asej={32*fin_area}  adej={32*fin_area}  psej={32*fin_perim+sd_perim}  pdej={32*fin_perim+sd_perim}  $ large to hold the header's mirror offset near 2.7 mV

* ---- start-up ----------------------------------------------------------------
* One unit on nbias holds the sense node low against a pull-up of 2 to 6 uA
* once the output runs, so the kick into the core stops.
Nsp   start  vss    vdd    vdd  pmos_rvt   l=400n nfin=1
+     asej={1*fin_area}   adej={1*fin_area}   psej={1*fin_perim+sd_perim}   pdej={1*fin_perim+sd_perim}
Nsn   start  nbias  vss    vss  nmos_slvt  l=60n  nfin=8
+     asej={8*fin_area}   adej={8*fin_area}   psej={8*fin_perim+sd_perim}   pdej={8*fin_perim+sd_perim}
Nsk   pcore  start  ncore  vss  nmos_lvt   l=20n  nfin=1
+     asej={1*fin_area}   adej={1*fin_area}   psej={1*fin_perim+sd_perim}   pdej={1*fin_perim+sd_perim}   $ kick from pcore into ncore

* ---- decoupling --------------------------------------------------------------
Cnb   nbias  vss    {100f*cscale}
Cpb   pbias  vss    {1p*cscale}     $ to ground, so a supply ramp finds the ring's header on

* ---- wire load ---------------------------------------------------------------
Cw1   nbias  vss    {cwire*cscale}
Cw2   pbias  vss    {cwire*cscale}
Cw3   src    vss    {cwire*cscale}
Cw4   start  vss    {cwire*cscale}
Cw5   ncore  vss    {cwire*cscale}
Cw6   pcore  vss    {cwire*cscale}
Cw7   ctat   vss    {cwire*cscale}
Cw8   sense  vss    {cwire*cscale}

.ends bias
