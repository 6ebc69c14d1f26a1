* =============================================================================
* mismatch_cells.sp    Small netlist for the mismatch generator tests
* =============================================================================

.subckt ring a b vdd vss
.param fin_area=9.18e-16
Nn1   b   a   vss   vss  nmos_rvt   l=20n  nfin=4
Np1   b   a   vdd   vdd  pmos_rvt   l=20n
+ nfin=12 asej={12*fin_area}
Nn2   a   b   vss   vss  nmos_slvt  l=20n  nfin=8
Np2   a   b   vdd   vdd  pmos_slvt  l=20n  nfin=16   $ wide, for matching
Cw1   a   vss  0.15f
.ends ring

.subckt buf in out vdd vss
Nbn   out  in  vss  vss  nmos_rvt  l=20n  nfin=2
Nbp   out  in  vdd  vdd  pmos_rvt  l=20n  nfin=2
.ends buf

.subckt keep a b vdd vss
Nk1 a b vss vss nmos_rvt l=20n nfin=2
.ends keep
