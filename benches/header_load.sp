* =============================================================================
* header_load.sp    Ring header's load on pbias
* =============================================================================

.subckt header_load vdd vss pbias ring_current=3.5m
.param fin_area=9.18e-16 fin_perim=54e-9 sd_perim=68e-9

* ---- header ------------------------------------------------------------------
* Nhdr of spice/vco.sp, device for device.
Nhdr      vr      pbias   vdd   vdd  pmos_slvt  l=20n  nfin=12288 asej={12288*fin_area} adej={12288*fin_area} psej={12288*fin_perim+sd_perim} pdej={12288*fin_perim+sd_perim}

* ---- ring ----------------------------------------------------------------------
* The ring is a resistor that draws its mean current from vr. The default of
* 3.5 mA is the ring at 4.5 GHz at tt (2.6 to 5.8 mA at 5.0 GHz over the
* corners). The header carries 3 to 8 times that current in its linear region,
* where its gate charge barely moves with the current, so one value serves
* every band and corner.
Rring     vr      vss      {vdd/ring_current}
Cw1       vr      vss      {cwire*cscale}

* The drain starts each operating point at vdd. From 0 V every operating point
* of the pump bench failed direct iteration and gmin stepping, and its
* temperature sweep's first point at -40 C ended with every node at 0 V.
.nodeset v(vr)={vdd}

.ends header_load
