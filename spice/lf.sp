* =============================================================================
* lf.sp    Third-order loop filter with preset ladder
* =============================================================================

.subckt lf vdd vss cp vctrl preset_en preset_sel1 preset_sel0
.param fin_area=9.18e-16 fin_perim=54e-9 sd_perim=68e-9

* ---- filter ------------------------------------------------------------------
C1       cp       vss      {1.0p*cscale}
R2       cp       zero     {3.7k*rscale}
C2       zero     vss      {31p*cscale}
R3       cp       vctrl    {14k*rscale}
C3       vctrl    vss      {20f*cscale}   $ the ring adds 50 fF at mid vctrl and 90 fF at the window bottom, where the phase margin is least

* ---- select decode -----------------------------------------------------------
* Code 00 presets to the middle tap, like code 10.
Nenbn    enb      preset_en   vss      vss  nmos_rvt  l=20n  nfin=4
+        asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}
Nenbp    enb      preset_en   vdd      vdd  pmos_rvt  l=20n  nfin=4
+        asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}
Nenn     en       enb         vss      vss  nmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nenp     en       enb         vdd      vdd  pmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Ns0bn    sel0b    preset_sel0 vss      vss  nmos_rvt  l=20n  nfin=2
+        asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Ns0bp    sel0b    preset_sel0 vdd      vdd  pmos_rvt  l=20n  nfin=2
+        asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Ns1bn    sel1b    preset_sel1 vss      vss  nmos_rvt  l=20n  nfin=2
+        asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Ns1bp    sel1b    preset_sel1 vdd      vdd  pmos_rvt  l=20n  nfin=2
+        asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+sd_perim} pdej={2*fin_perim+sd_perim}
Nlobn0   lob0     en          vss      vss  nmos_rvt  l=20n  nfin=12
+        asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+sd_perim} pdej={12*fin_perim+sd_perim}
Nlobn1   lob1     preset_sel0 lob0     vss  nmos_rvt  l=20n  nfin=12
+        asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+sd_perim} pdej={12*fin_perim+sd_perim}
Nlobn2   lob      sel1b       lob1     vss  nmos_rvt  l=20n  nfin=12
+        asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+sd_perim} pdej={12*fin_perim+sd_perim}
Nlobp0   lob      en          vdd      vdd  pmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nlobp1   lob      preset_sel0 vdd      vdd  pmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nlobp2   lob      sel1b       vdd      vdd  pmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nmidbn0  midb0    en          vss      vss  nmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nmidbn1  midb     sel0b       midb0    vss  nmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nmidbp0  midb     en          vdd      vdd  pmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nmidbp1  midb     sel0b       vdd      vdd  pmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nhibn0   hib0     en          vss      vss  nmos_rvt  l=20n  nfin=12
+        asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+sd_perim} pdej={12*fin_perim+sd_perim}
Nhibn1   hib1     preset_sel0 hib0     vss  nmos_rvt  l=20n  nfin=12
+        asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+sd_perim} pdej={12*fin_perim+sd_perim}
Nhibn2   hib      preset_sel1 hib1     vss  nmos_rvt  l=20n  nfin=12
+        asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+sd_perim} pdej={12*fin_perim+sd_perim}
Nhibp0   hib      en          vdd      vdd  pmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nhibp1   hib      preset_sel0 vdd      vdd  pmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nhibp2   hib      preset_sel1 vdd      vdd  pmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nlon     lo       lob         vss      vss  nmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nlop     lo       lob         vdd      vdd  pmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nmidn    mid      midb        vss      vss  nmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nmidp    mid      midb        vdd      vdd  pmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nhin     hi       hib         vss      vss  nmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nhip     hi       hib         vdd      vdd  pmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}

* ---- ladder ------------------------------------------------------------------
* The ladder is switched off outside preset, because a tap stiff enough for C2
* would otherwise draw milliamps.
Nhead    top      enb         vdd      vdd  pmos_slvt l=20n  nfin=384
+        asej={384*fin_area} adej={384*fin_area} psej={384*fin_perim+sd_perim} pdej={384*fin_perim+sd_perim}  $ about 18 Ohm on at tt, small against the 50 Ohm steps
Rl1      top      tap_hi   {30*rscale}  $ less the head switch
Rl2      tap_hi   tap_mid  {50*rscale}
Rl3      tap_mid  tap_lo   {50*rscale}
Rl4      tap_lo   bottom   {35*rscale}  $ less the foot switch
Rhold1   vdd      tap_mid  {1Meg*rscale}  $ holds the idle ladder near mid-rail
Rhold2   tap_mid  vss      {1Meg*rscale}
Nfoot    bottom   en          vss      vss  nmos_slvt l=20n  nfin=384
+        asej={384*fin_area} adej={384*fin_area} psej={384*fin_perim+sd_perim} pdej={384*fin_perim+sd_perim}

* ---- preset switches ---------------------------------------------------------
Ntlon    zero     lo          tap_lo   vss  nmos_rvt  l=20n  nfin=256
+        asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+sd_perim} pdej={256*fin_perim+sd_perim}  $ C2 settles in 32 ns at ss, RVT for leakage in lock
Ntlop    zero     lob         tap_lo   vdd  pmos_rvt  l=20n  nfin=256
+        asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+sd_perim} pdej={256*fin_perim+sd_perim}
Ntmdn    zero     mid         tap_mid  vss  nmos_rvt  l=20n  nfin=256
+        asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+sd_perim} pdej={256*fin_perim+sd_perim}
Ntmdp    zero     midb        tap_mid  vdd  pmos_rvt  l=20n  nfin=256
+        asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+sd_perim} pdej={256*fin_perim+sd_perim}
Nthin    zero     hi          tap_hi   vss  nmos_rvt  l=20n  nfin=256
+        asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+sd_perim} pdej={256*fin_perim+sd_perim}
Nthip    zero     hib         tap_hi   vdd  pmos_rvt  l=20n  nfin=256
+        asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+sd_perim} pdej={256*fin_perim+sd_perim}
Nszn     cp       en          zero     vss  nmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}  $ shorts R2
Nszp     cp       enb         zero     vdd  pmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nscn     vctrl    en          cp       vss  nmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}  $ shorts R3
Nscp     vctrl    enb         cp       vdd  pmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}

* ---- wire load ---------------------------------------------------------------
Cw1      cp       vss      {cwire*cscale}
Cw2      zero     vss      {cwire*cscale}
Cw3      vctrl    vss      {cwire*cscale}
Cw4      enb      vss      {cwire*cscale}
Cw5      en       vss      {cwire*cscale}
Cw6      sel0b    vss      {cwire*cscale}
Cw7      sel1b    vss      {cwire*cscale}
Cw8      lob      vss      {cwire*cscale}
Cw9      midb     vss      {cwire*cscale}
Cw10     hib      vss      {cwire*cscale}
Cw11     lo       vss      {cwire*cscale}
Cw12     mid      vss      {cwire*cscale}
Cw13     hi       vss      {cwire*cscale}
Cw14     top      vss      {cwire*cscale}
Cw15     tap_hi   vss      {cwire*cscale}
Cw16     tap_mid  vss      {cwire*cscale}
Cw17     tap_lo   vss      {cwire*cscale}
Cw18     bottom   vss      {cwire*cscale}
Cw19     lob0     vss      {cwire*cscale}
Cw20     lob1     vss      {cwire*cscale}
Cw21     midb0    vss      {cwire*cscale}
Cw22     hib0     vss      {cwire*cscale}
Cw23     hib1     vss      {cwire*cscale}

.ends lf
