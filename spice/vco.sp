* =============================================================================
* vco.sp    Four-stage pseudo-differential ring, 16 bands
* =============================================================================

.subckt vco vdd vss pbias vctrl band3 band2 band1 band0 p0 n0 p1 n1 p2 n2 p3 n3
.param fin_area=9.18e-16 fin_perim=54e-9 sd_perim=68e-9

* ---- supply header ----------------------------------------------------------
* The header is a short device mirrored from the long bias pair, sized for
* twice the ring's demand at 5.0 GHz with its mirror 3 sigma weak, so that it
* never becomes the ring's current source.
Nhdr      vr      pbias   vdd   vdd  pmos_slvt  l=20n  nfin=12288 asej={12288*fin_area} adej={12288*fin_area} psej={12288*fin_perim+sd_perim} pdej={12288*fin_perim+sd_perim}  $ short, for 5x less gate per amp than at 60 nm

* ---- main inverters ---------------------------------------------------------
* p0 to p3 and n0 to n3 are chains, and the wrap is crossed (p3 drives n0).
* Minimum length is kept here because twice the length leaves band 0 near
* 4.5 GHz at the window top at ss.
Nmn_p1    p1      p0      vss   vss  nmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}  $ slvt for band-0 speed at ss; four times the first cut halves each offset
Nmp_p1    p1      p0      vr    vdd  pmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}
Nmn_p2    p2      p1      vss   vss  nmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}
Nmp_p2    p2      p1      vr    vdd  pmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}
Nmn_p3    p3      p2      vss   vss  nmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}
Nmp_p3    p3      p2      vr    vdd  pmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}
Nmn_n0    n0      p3      vss   vss  nmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}
Nmp_n0    n0      p3      vr    vdd  pmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}
Nmn_n1    n1      n0      vss   vss  nmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}
Nmp_n1    n1      n0      vr    vdd  pmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}
Nmn_n2    n2      n1      vss   vss  nmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}
Nmp_n2    n2      n1      vr    vdd  pmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}
Nmn_n3    n3      n2      vss   vss  nmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}
Nmp_n3    n3      n2      vr    vdd  pmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}
Nmn_p0    p0      n3      vss   vss  nmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}
Nmp_p0    p0      n3      vr    vdd  pmos_slvt  l=20n  nfin=48   asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}

* ---- cross-coupled inverters ------------------------------------------------
* The eight main inverters form one even loop, which can latch with p0 = n0
* high, p1 = n1 low and so on. Only these inverters oppose that state. At half
* the main inverter it still holds at every corner, so they are sized at 5/6
* (40 fins against 48), which breaks it at every corner, band and vctrl.
Nxn_n0    n0      p0      vss   vss  nmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}
Nxp_n0    n0      p0      vr    vdd  pmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}
Nxn_p0    p0      n0      vss   vss  nmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}
Nxp_p0    p0      n0      vr    vdd  pmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}
Nxn_n1    n1      p1      vss   vss  nmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}
Nxp_n1    n1      p1      vr    vdd  pmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}
Nxn_p1    p1      n1      vss   vss  nmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}
Nxp_p1    p1      n1      vr    vdd  pmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}
Nxn_n2    n2      p2      vss   vss  nmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}
Nxp_n2    n2      p2      vr    vdd  pmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}
Nxn_p2    p2      n2      vss   vss  nmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}
Nxp_p2    p2      n2      vr    vdd  pmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}
Nxn_n3    n3      p3      vss   vss  nmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}
Nxp_n3    n3      p3      vr    vdd  pmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}
Nxn_p3    p3      n3      vss   vss  nmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}
Nxp_p3    p3      n3      vr    vdd  pmos_slvt  l=20n  nfin=40   asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}

* ---- band capacitors --------------------------------------------------------
* A set bit lands its capacitor on the node, so frequency falls with the code.
* The three low bits sit a few percent above binary because the wire load on
* an open switch node is a larger share of a small capacitor.
Cb0_p0    p0      s0_p0   {8.8f*cscale}
Cb1_p0    p0      s1_p0   {17.2f*cscale}
Cb2_p0    p0      s2_p0   {33.8f*cscale}
Cb3_p0    p0      s3_p0   {67.2f*cscale}
Cb0_n0    n0      s0_n0   {8.8f*cscale}
Cb1_n0    n0      s1_n0   {17.2f*cscale}
Cb2_n0    n0      s2_n0   {33.8f*cscale}
Cb3_n0    n0      s3_n0   {67.2f*cscale}
Cb0_p1    p1      s0_p1   {8.8f*cscale}
Cb1_p1    p1      s1_p1   {17.2f*cscale}
Cb2_p1    p1      s2_p1   {33.8f*cscale}
Cb3_p1    p1      s3_p1   {67.2f*cscale}
Cb0_n1    n1      s0_n1   {8.8f*cscale}
Cb1_n1    n1      s1_n1   {17.2f*cscale}
Cb2_n1    n1      s2_n1   {33.8f*cscale}
Cb3_n1    n1      s3_n1   {67.2f*cscale}
Cb0_p2    p2      s0_p2   {8.8f*cscale}
Cb1_p2    p2      s1_p2   {17.2f*cscale}
Cb2_p2    p2      s2_p2   {33.8f*cscale}
Cb3_p2    p2      s3_p2   {67.2f*cscale}
Cb0_n2    n2      s0_n2   {8.8f*cscale}
Cb1_n2    n2      s1_n2   {17.2f*cscale}
Cb2_n2    n2      s2_n2   {33.8f*cscale}
Cb3_n2    n2      s3_n2   {67.2f*cscale}
Cb0_p3    p3      s0_p3   {8.8f*cscale}
Cb1_p3    p3      s1_p3   {17.2f*cscale}
Cb2_p3    p3      s2_p3   {33.8f*cscale}
Cb3_p3    p3      s3_p3   {67.2f*cscale}
Cb0_n3    n3      s0_n3   {8.8f*cscale}
Cb1_n3    n3      s1_n3   {17.2f*cscale}
Cb2_n3    n3      s2_n3   {33.8f*cscale}
Cb3_n3    n3      s3_n3   {67.2f*cscale}

Ns0_p0    s0_p0   band0   vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}  $ fins follow the capacitor
Ns1_p0    s1_p0   band1   vss   vss  nmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}
Ns2_p0    s2_p0   band2   vss   vss  nmos_rvt   l=20n  nfin=128   asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+sd_perim} pdej={128*fin_perim+sd_perim}
Ns3_p0    s3_p0   band3   vss   vss  nmos_rvt   l=20n  nfin=256   asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+sd_perim} pdej={256*fin_perim+sd_perim}
Ns0_n0    s0_n0   band0   vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Ns1_n0    s1_n0   band1   vss   vss  nmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}
Ns2_n0    s2_n0   band2   vss   vss  nmos_rvt   l=20n  nfin=128   asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+sd_perim} pdej={128*fin_perim+sd_perim}
Ns3_n0    s3_n0   band3   vss   vss  nmos_rvt   l=20n  nfin=256   asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+sd_perim} pdej={256*fin_perim+sd_perim}
Ns0_p1    s0_p1   band0   vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Ns1_p1    s1_p1   band1   vss   vss  nmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}
Ns2_p1    s2_p1   band2   vss   vss  nmos_rvt   l=20n  nfin=128   asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+sd_perim} pdej={128*fin_perim+sd_perim}
Ns3_p1    s3_p1   band3   vss   vss  nmos_rvt   l=20n  nfin=256   asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+sd_perim} pdej={256*fin_perim+sd_perim}
Ns0_n1    s0_n1   band0   vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Ns1_n1    s1_n1   band1   vss   vss  nmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}
Ns2_n1    s2_n1   band2   vss   vss  nmos_rvt   l=20n  nfin=128   asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+sd_perim} pdej={128*fin_perim+sd_perim}
Ns3_n1    s3_n1   band3   vss   vss  nmos_rvt   l=20n  nfin=256   asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+sd_perim} pdej={256*fin_perim+sd_perim}
Ns0_p2    s0_p2   band0   vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Ns1_p2    s1_p2   band1   vss   vss  nmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}
Ns2_p2    s2_p2   band2   vss   vss  nmos_rvt   l=20n  nfin=128   asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+sd_perim} pdej={128*fin_perim+sd_perim}
Ns3_p2    s3_p2   band3   vss   vss  nmos_rvt   l=20n  nfin=256   asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+sd_perim} pdej={256*fin_perim+sd_perim}
Ns0_n2    s0_n2   band0   vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Ns1_n2    s1_n2   band1   vss   vss  nmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}
Ns2_n2    s2_n2   band2   vss   vss  nmos_rvt   l=20n  nfin=128   asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+sd_perim} pdej={128*fin_perim+sd_perim}
Ns3_n2    s3_n2   band3   vss   vss  nmos_rvt   l=20n  nfin=256   asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+sd_perim} pdej={256*fin_perim+sd_perim}
Ns0_p3    s0_p3   band0   vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Ns1_p3    s1_p3   band1   vss   vss  nmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}
Ns2_p3    s2_p3   band2   vss   vss  nmos_rvt   l=20n  nfin=128   asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+sd_perim} pdej={128*fin_perim+sd_perim}
Ns3_p3    s3_p3   band3   vss   vss  nmos_rvt   l=20n  nfin=256   asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+sd_perim} pdej={256*fin_perim+sd_perim}
Ns0_n3    s0_n3   band0   vss   vss  nmos_rvt   l=20n  nfin=32    asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Ns1_n3    s1_n3   band1   vss   vss  nmos_rvt   l=20n  nfin=64   asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}
Ns2_n3    s2_n3   band2   vss   vss  nmos_rvt   l=20n  nfin=128   asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+sd_perim} pdej={128*fin_perim+sd_perim}
Ns3_n3    s3_n3   band3   vss   vss  nmos_rvt   l=20n  nfin=256   asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+sd_perim} pdej={256*fin_perim+sd_perim}

* An open switch node would ride the ring swing down to about -0.35 V, turn
* its switch on backwards and stall the simulator, so each is held near vdd
* through a resistor far above the capacitor's reactance. At 100 kOhm the
* node reaches its running level within about 15 ns of a start or a band
* change, where 1 MOhm took about 100 ns and left the ring's frequency
* creeping through the loop runs.
Rp0_p0    s0_p0   vdd     {100k*rscale}
Rp1_p0    s1_p0   vdd     {100k*rscale}
Rp2_p0    s2_p0   vdd     {100k*rscale}
Rp3_p0    s3_p0   vdd     {100k*rscale}
Rp0_n0    s0_n0   vdd     {100k*rscale}
Rp1_n0    s1_n0   vdd     {100k*rscale}
Rp2_n0    s2_n0   vdd     {100k*rscale}
Rp3_n0    s3_n0   vdd     {100k*rscale}
Rp0_p1    s0_p1   vdd     {100k*rscale}
Rp1_p1    s1_p1   vdd     {100k*rscale}
Rp2_p1    s2_p1   vdd     {100k*rscale}
Rp3_p1    s3_p1   vdd     {100k*rscale}
Rp0_n1    s0_n1   vdd     {100k*rscale}
Rp1_n1    s1_n1   vdd     {100k*rscale}
Rp2_n1    s2_n1   vdd     {100k*rscale}
Rp3_n1    s3_n1   vdd     {100k*rscale}
Rp0_p2    s0_p2   vdd     {100k*rscale}
Rp1_p2    s1_p2   vdd     {100k*rscale}
Rp2_p2    s2_p2   vdd     {100k*rscale}
Rp3_p2    s3_p2   vdd     {100k*rscale}
Rp0_n2    s0_n2   vdd     {100k*rscale}
Rp1_n2    s1_n2   vdd     {100k*rscale}
Rp2_n2    s2_n2   vdd     {100k*rscale}
Rp3_n2    s3_n2   vdd     {100k*rscale}
Rp0_p3    s0_p3   vdd     {100k*rscale}
Rp1_p3    s1_p3   vdd     {100k*rscale}
Rp2_p3    s2_p3   vdd     {100k*rscale}
Rp3_p3    s3_p3   vdd     {100k*rscale}
Rp0_n3    s0_n3   vdd     {100k*rscale}
Rp1_n3    s1_n3   vdd     {100k*rscale}
Rp2_n3    s2_n3   vdd     {100k*rscale}
Rp3_n3    s3_n3   vdd     {100k*rscale}

* ---- control varactors ------------------------------------------------------
* Gate on the node and channel on the control side, so the load falls as the
* control rises. On vctrl alone an SLVT device gives a slope that peaks near
* 0.27 V and is gone by 0.55 V, so the SLVT devices take their channel from
* vshift, a follower 0.12 to 0.17 V below vctrl. That moves their slope into the
* upper part of the window and keeps their charge off the loop filter. The
* SRAM devices on vctrl fill the bottom of the window, where the follower runs
* short of headroom, and load vctrl little at mid window, where they seldom invert.
Nsf       vdd     vctrl   vshift vss  nmos_slvt  l=20n  nfin=512  asej={512*fin_area} adej={512*fin_area} psej={512*fin_perim+sd_perim} pdej={512*fin_perim+sd_perim}  $ offset 0.15 V at mid window, tt; fewer fins raise it
Rsf       vshift  vss     {1.25k*rscale}  $ 24 to 52 uA at the window bottom hold the follower pole above 200 MHz
Csf       vshift  vss     {0.4p*cscale}   $ takes the ring-rate charge that the eight phases leave
Nvs_p0    vshift  p0      vshift vss  nmos_slvt  l=120n nfin=136   asej={136*fin_area} adej={136*fin_area} psej={136*fin_perim+sd_perim} pdej={136*fin_perim+sd_perim}  $ upper three quarters; 136 holds Kvco/N near 160 MHz/V at most
Nvs_n0    vshift  n0      vshift vss  nmos_slvt  l=120n nfin=136   asej={136*fin_area} adej={136*fin_area} psej={136*fin_perim+sd_perim} pdej={136*fin_perim+sd_perim}
Nvs_p1    vshift  p1      vshift vss  nmos_slvt  l=120n nfin=136   asej={136*fin_area} adej={136*fin_area} psej={136*fin_perim+sd_perim} pdej={136*fin_perim+sd_perim}
Nvs_n1    vshift  n1      vshift vss  nmos_slvt  l=120n nfin=136   asej={136*fin_area} adej={136*fin_area} psej={136*fin_perim+sd_perim} pdej={136*fin_perim+sd_perim}
Nvs_p2    vshift  p2      vshift vss  nmos_slvt  l=120n nfin=136   asej={136*fin_area} adej={136*fin_area} psej={136*fin_perim+sd_perim} pdej={136*fin_perim+sd_perim}
Nvs_n2    vshift  n2      vshift vss  nmos_slvt  l=120n nfin=136   asej={136*fin_area} adej={136*fin_area} psej={136*fin_perim+sd_perim} pdej={136*fin_perim+sd_perim}
Nvs_p3    vshift  p3      vshift vss  nmos_slvt  l=120n nfin=136   asej={136*fin_area} adej={136*fin_area} psej={136*fin_perim+sd_perim} pdej={136*fin_perim+sd_perim}
Nvs_n3    vshift  n3      vshift vss  nmos_slvt  l=120n nfin=136   asej={136*fin_area} adej={136*fin_area} psej={136*fin_perim+sd_perim} pdej={136*fin_perim+sd_perim}
Nvc_p0    vctrl   p0      vctrl  vss  nmos_sram  l=120n nfin=72   asej={72*fin_area} adej={72*fin_area} psej={72*fin_perim+sd_perim} pdej={72*fin_perim+sd_perim}  $ bottom quarter; 72 levels the slope at ss, 80 tilts it
Nvc_n0    vctrl   n0      vctrl  vss  nmos_sram  l=120n nfin=72   asej={72*fin_area} adej={72*fin_area} psej={72*fin_perim+sd_perim} pdej={72*fin_perim+sd_perim}
Nvc_p1    vctrl   p1      vctrl  vss  nmos_sram  l=120n nfin=72   asej={72*fin_area} adej={72*fin_area} psej={72*fin_perim+sd_perim} pdej={72*fin_perim+sd_perim}
Nvc_n1    vctrl   n1      vctrl  vss  nmos_sram  l=120n nfin=72   asej={72*fin_area} adej={72*fin_area} psej={72*fin_perim+sd_perim} pdej={72*fin_perim+sd_perim}
Nvc_p2    vctrl   p2      vctrl  vss  nmos_sram  l=120n nfin=72   asej={72*fin_area} adej={72*fin_area} psej={72*fin_perim+sd_perim} pdej={72*fin_perim+sd_perim}
Nvc_n2    vctrl   n2      vctrl  vss  nmos_sram  l=120n nfin=72   asej={72*fin_area} adej={72*fin_area} psej={72*fin_perim+sd_perim} pdej={72*fin_perim+sd_perim}
Nvc_p3    vctrl   p3      vctrl  vss  nmos_sram  l=120n nfin=72   asej={72*fin_area} adej={72*fin_area} psej={72*fin_perim+sd_perim} pdej={72*fin_perim+sd_perim}
Nvc_n3    vctrl   n3      vctrl  vss  nmos_sram  l=120n nfin=72   asej={72*fin_area} adej={72*fin_area} psej={72*fin_perim+sd_perim} pdej={72*fin_perim+sd_perim}

* ---- wire load --------------------------------------------------------------
Cw1     vr     vss    {cwire*cscale}
Cw2     p0     vss    {cwire*cscale}
Cw3     n0     vss    {cwire*cscale}
Cw4     p1     vss    {cwire*cscale}
Cw5     n1     vss    {cwire*cscale}
Cw6     p2     vss    {cwire*cscale}
Cw7     n2     vss    {cwire*cscale}
Cw8     p3     vss    {cwire*cscale}
Cw9     n3     vss    {cwire*cscale}
Cw10    s0_p0  vss    {cwire*cscale}
Cw11    s1_p0  vss    {cwire*cscale}
Cw12    s2_p0  vss    {cwire*cscale}
Cw13    s3_p0  vss    {cwire*cscale}
Cw14    s0_n0  vss    {cwire*cscale}
Cw15    s1_n0  vss    {cwire*cscale}
Cw16    s2_n0  vss    {cwire*cscale}
Cw17    s3_n0  vss    {cwire*cscale}
Cw18    s0_p1  vss    {cwire*cscale}
Cw19    s1_p1  vss    {cwire*cscale}
Cw20    s2_p1  vss    {cwire*cscale}
Cw21    s3_p1  vss    {cwire*cscale}
Cw22    s0_n1  vss    {cwire*cscale}
Cw23    s1_n1  vss    {cwire*cscale}
Cw24    s2_n1  vss    {cwire*cscale}
Cw25    s3_n1  vss    {cwire*cscale}
Cw26    s0_p2  vss    {cwire*cscale}
Cw27    s1_p2  vss    {cwire*cscale}
Cw28    s2_p2  vss    {cwire*cscale}
Cw29    s3_p2  vss    {cwire*cscale}
Cw30    s0_n2  vss    {cwire*cscale}
Cw31    s1_n2  vss    {cwire*cscale}
Cw32    s2_n2  vss    {cwire*cscale}
Cw33    s3_n2  vss    {cwire*cscale}
Cw34    s0_p3  vss    {cwire*cscale}
Cw35    s1_p3  vss    {cwire*cscale}
Cw36    s2_p3  vss    {cwire*cscale}
Cw37    s3_p3  vss    {cwire*cscale}
Cw38    s0_n3  vss    {cwire*cscale}
Cw39    s1_n3  vss    {cwire*cscale}
Cw40    s2_n3  vss    {cwire*cscale}
Cw41    s3_n3  vss    {cwire*cscale}
Cw42    vshift vss    {cwire*cscale}

.ends vco
