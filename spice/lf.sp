* =============================================================================
* lf.sp    Third-order loop filter with 6-bit preset DAC
* =============================================================================

.subckt lf vdd vss cp vctrl preset_en preset5 preset4 preset3 preset2 preset1 preset0
.param fin_area=9.18e-16 fin_perim=54e-9 sd_perim=68e-9

* ---- filter ------------------------------------------------------------------
C1       cp       vss      {1.0p*cscale}
R2       cp       zero     {3.7k*rscale}
C2       zero     vss      {31p*cscale}
R3       cp       vctrl    {14k*rscale}
C3       vctrl    vss      {20f*cscale}   $ the ring adds 50 fF at mid vctrl and 90 fF at the window bottom, where the phase margin is least

* ---- enable buffer -------------------------------------------------------------
Nenbn    enb      preset_en vss      vss  nmos_rvt  l=20n  nfin=32
+        asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Nenbp    enb      preset_en vdd      vdd  pmos_rvt  l=20n  nfin=48
+        asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}
Nenn     en       enb       vss      vss  nmos_rvt  l=20n  nfin=128
+        asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+sd_perim} pdej={128*fin_perim+sd_perim}
Nenp     en       enb       vdd      vdd  pmos_rvt  l=20n  nfin=192
+        asej={192*fin_area} adej={192*fin_area} psej={192*fin_perim+sd_perim} pdej={192*fin_perim+sd_perim}  $ drives 2,300 fins of switch gate

* ---- bit delay ---------------------------------------------------------------
* The logic clears the code on the edge that releases the preset. Each bit
* reaches its driver through 0.6 ns of RC, so the output switch is open before
* the DAC falls to 0.
Rdl5     preset5   late5    {20k*rscale}
Rdl4     preset4   late4    {20k*rscale}
Rdl3     preset3   late3    {20k*rscale}
Rdl2     preset2   late2    {20k*rscale}
Rdl1     preset1   late1    {20k*rscale}
Rdl0     preset0   late0    {20k*rscale}
Cdl5     late5    vss      {30f*cscale}
Cdl4     late4    vss      {30f*cscale}
Cdl3     late3    vss      {30f*cscale}
Cdl2     late2    vss      {30f*cscale}
Cdl1     late1    vss      {30f*cscale}
Cdl0     late0    vss      {30f*cscale}

* ---- bit drivers -------------------------------------------------------------
* Each final inverter drops about 8% of its weighted resistor, and every bit's
* share is equal, so the drop cancels in the ratio. P is 1.44 times N for equal
* drops up and down; the spread of that ratio over corners sets the bow.
Npn5     inv5     late5     vss      vss  nmos_rvt  l=20n  nfin=256
+        asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+sd_perim} pdej={256*fin_perim+sd_perim}
Npp5     inv5     late5     vdd      vdd  pmos_rvt  l=20n  nfin=352
+        asej={352*fin_area} adej={352*fin_area} psej={352*fin_perim+sd_perim} pdej={352*fin_perim+sd_perim}
Ndn5     drv5     inv5      vss      vss  nmos_rvt  l=20n  nfin=1728
+        asej={1728*fin_area} adej={1728*fin_area} psej={1728*fin_perim+sd_perim} pdej={1728*fin_perim+sd_perim}
Ndp5     drv5     inv5      vdd      vdd  pmos_rvt  l=20n  nfin=2496
+        asej={2496*fin_area} adej={2496*fin_area} psej={2496*fin_perim+sd_perim} pdej={2496*fin_perim+sd_perim}
Npn4     inv4     late4     vss      vss  nmos_rvt  l=20n  nfin=128
+        asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+sd_perim} pdej={128*fin_perim+sd_perim}
Npp4     inv4     late4     vdd      vdd  pmos_rvt  l=20n  nfin=176
+        asej={176*fin_area} adej={176*fin_area} psej={176*fin_perim+sd_perim} pdej={176*fin_perim+sd_perim}
Ndn4     drv4     inv4      vss      vss  nmos_rvt  l=20n  nfin=864
+        asej={864*fin_area} adej={864*fin_area} psej={864*fin_perim+sd_perim} pdej={864*fin_perim+sd_perim}
Ndp4     drv4     inv4      vdd      vdd  pmos_rvt  l=20n  nfin=1248
+        asej={1248*fin_area} adej={1248*fin_area} psej={1248*fin_perim+sd_perim} pdej={1248*fin_perim+sd_perim}
Npn3     inv3     late3     vss      vss  nmos_rvt  l=20n  nfin=64
+        asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}
Npp3     inv3     late3     vdd      vdd  pmos_rvt  l=20n  nfin=88
+        asej={88*fin_area} adej={88*fin_area} psej={88*fin_perim+sd_perim} pdej={88*fin_perim+sd_perim}
Ndn3     drv3     inv3      vss      vss  nmos_rvt  l=20n  nfin=432
+        asej={432*fin_area} adej={432*fin_area} psej={432*fin_perim+sd_perim} pdej={432*fin_perim+sd_perim}
Ndp3     drv3     inv3      vdd      vdd  pmos_rvt  l=20n  nfin=624
+        asej={624*fin_area} adej={624*fin_area} psej={624*fin_perim+sd_perim} pdej={624*fin_perim+sd_perim}
Npn2     inv2     late2     vss      vss  nmos_rvt  l=20n  nfin=32
+        asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Npp2     inv2     late2     vdd      vdd  pmos_rvt  l=20n  nfin=44
+        asej={44*fin_area} adej={44*fin_area} psej={44*fin_perim+sd_perim} pdej={44*fin_perim+sd_perim}
Ndn2     drv2     inv2      vss      vss  nmos_rvt  l=20n  nfin=216
+        asej={216*fin_area} adej={216*fin_area} psej={216*fin_perim+sd_perim} pdej={216*fin_perim+sd_perim}
Ndp2     drv2     inv2      vdd      vdd  pmos_rvt  l=20n  nfin=312
+        asej={312*fin_area} adej={312*fin_area} psej={312*fin_perim+sd_perim} pdej={312*fin_perim+sd_perim}
Npn1     inv1     late1     vss      vss  nmos_rvt  l=20n  nfin=16
+        asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+sd_perim} pdej={16*fin_perim+sd_perim}
Npp1     inv1     late1     vdd      vdd  pmos_rvt  l=20n  nfin=22
+        asej={22*fin_area} adej={22*fin_area} psej={22*fin_perim+sd_perim} pdej={22*fin_perim+sd_perim}
Ndn1     drv1     inv1      vss      vss  nmos_rvt  l=20n  nfin=108
+        asej={108*fin_area} adej={108*fin_area} psej={108*fin_perim+sd_perim} pdej={108*fin_perim+sd_perim}
Ndp1     drv1     inv1      vdd      vdd  pmos_rvt  l=20n  nfin=156
+        asej={156*fin_area} adej={156*fin_area} psej={156*fin_perim+sd_perim} pdej={156*fin_perim+sd_perim}
Npn0     inv0     late0     vss      vss  nmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Npp0     inv0     late0     vdd      vdd  pmos_rvt  l=20n  nfin=11
+        asej={11*fin_area} adej={11*fin_area} psej={11*fin_perim+sd_perim} pdej={11*fin_perim+sd_perim}
Ndn0     drv0     inv0      vss      vss  nmos_rvt  l=20n  nfin=54
+        asej={54*fin_area} adej={54*fin_area} psej={54*fin_perim+sd_perim} pdej={54*fin_perim+sd_perim}
Ndp0     drv0     inv0      vdd      vdd  pmos_rvt  l=20n  nfin=78
+        asej={78*fin_area} adej={78*fin_area} psej={78*fin_perim+sd_perim} pdej={78*fin_perim+sd_perim}

* ---- weighted resistors ------------------------------------------------------
* 20 Ohm at dac. Rterm stands for a bit held at 0 and includes the drop of a
* bit-0 driver.
Rw5      drv5    dac      {40*rscale}
Rw4      drv4    dac      {80*rscale}
Rw3      drv3    dac      {160*rscale}
Rw2      drv2    dac      {320*rscale}
Rw1      drv1    dac      {640*rscale}
Rw0      drv0    dac      {1280*rscale}
Rterm    dac      vss      {1390*rscale}

* ---- output switch -----------------------------------------------------------
* In lock mid is parked at vdd and dac sits at 0, so Nsb and Nsp are off by the
* lock voltage's distance to a rail. Their fins and length set the leakage into
* C2 at 125 C against the settling at ss and -40 C, where both are weakest at
* mid-rail.
Nsa      dac      en        mid      vss  nmos_rvt  l=20n  nfin=1536
+        asej={1536*fin_area} adej={1536*fin_area} psej={1536*fin_perim+sd_perim} pdej={1536*fin_perim+sd_perim}  $ leaks to the supply only, sized for resistance
Nsb      mid      en        zero     vss  nmos_rvt  l=40n  nfin=768
+        asej={768*fin_area} adej={768*fin_area} psej={768*fin_perim+sd_perim} pdej={768*fin_perim+sd_perim}
Npark    mid      en        vdd      vdd  pmos_rvt  l=20n  nfin=4
+        asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}
Nsp      dac      enb       zero     vdd  pmos_rvt  l=40n  nfin=512
+        asej={512*fin_area} adej={512*fin_area} psej={512*fin_perim+sd_perim} pdej={512*fin_perim+sd_perim}

* ---- node shorts --------------------------------------------------------------
Nszn     cp       en        zero     vss  nmos_rvt  l=20n  nfin=16
+        asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+sd_perim} pdej={16*fin_perim+sd_perim}  $ shorts R2
Nszp     cp       enb       zero     vdd  pmos_rvt  l=20n  nfin=16
+        asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+sd_perim} pdej={16*fin_perim+sd_perim}
Nscn     vctrl    en        cp       vss  nmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}  $ shorts R3
Nscp     vctrl    enb       cp       vdd  pmos_rvt  l=20n  nfin=8
+        asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}

* ---- wire load ---------------------------------------------------------------
Cw1      cp       vss      {cwire*cscale}
Cw2      zero     vss      {cwire*cscale}
Cw3      vctrl    vss      {cwire*cscale}
Cw4      enb      vss      {cwire*cscale}
Cw5      en       vss      {cwire*cscale}
Cw6      dac      vss      {cwire*cscale}
Cw7      mid      vss      {cwire*cscale}
Cw8      late5    vss      {cwire*cscale}
Cw9      late4    vss      {cwire*cscale}
Cw10     late3    vss      {cwire*cscale}
Cw11     late2    vss      {cwire*cscale}
Cw12     late1    vss      {cwire*cscale}
Cw13     late0    vss      {cwire*cscale}
Cw14     inv5     vss      {cwire*cscale}
Cw15     inv4     vss      {cwire*cscale}
Cw16     inv3     vss      {cwire*cscale}
Cw17     inv2     vss      {cwire*cscale}
Cw18     inv1     vss      {cwire*cscale}
Cw19     inv0     vss      {cwire*cscale}
Cw20     drv5     vss      {cwire*cscale}
Cw21     drv4     vss      {cwire*cscale}
Cw22     drv3     vss      {cwire*cscale}
Cw23     drv2     vss      {cwire*cscale}
Cw24     drv1     vss      {cwire*cscale}
Cw25     drv0     vss      {cwire*cscale}

.ends lf
