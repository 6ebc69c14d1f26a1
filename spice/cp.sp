* =============================================================================
* cp.sp      Source-switched charge pump with 4-bit trim
* =============================================================================

.subckt cp vdd vss up upb dn dnb trim3 trim2 trim1 trim0 en nbias pbias out
.param fin_area=9.18e-16 fin_perim=54e-9 sd_perim=68e-9

* ---- reference and enable ----------------------------------------------------
Nrp   rd     pbias  vdd    vdd  pmos_slvt  l=120n  nfin=32  asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}  $ bias unit
Nren  ng     enb    rd     vdd  pmos_slvt  l=20n   nfin=16  asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+sd_perim} pdej={16*fin_perim+sd_perim}  $ 4 fins dropped 150 mV at 31 uA
Nnd   ng     ng     vss    vss  nmos_lvt   l=60n   nfin=30  asej={30*fin_area} adej={30*fin_area} psej={30*fin_perim+sd_perim} pdej={30*fin_perim+sd_perim}  $ 3 units
Nenbp enb    en     vdd    vdd  pmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nenbn enb    en     vss    vss  nmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Npu   pg     en     vdd    vdd  pmos_lvt   l=20n   nfin=4   asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+sd_perim} pdej={4*fin_perim+sd_perim}  $ overrides the replica amplifier
Npl   ng     enb    vss    vss  nmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Cpg   pg     vdd    {1000f*cscale}  $ dominant pole of the replica loop
Cng   ng     vss    {200f*cscale}

* ---- replica -----------------------------------------------------------------
* The replica holds its mid node at the output voltage, so the up gate is
* set where the up current equals the down current at that output voltage.
Nrup  ru     pg     vdd    vdd  pmos_lvt   l=60n   nfin=48  asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+sd_perim} pdej={48*fin_perim+sd_perim}  $ 3 units
Nrus  r      vss    ru     vdd  pmos_slvt  l=20n   nfin=18  asej={18*fin_area} adej={18*fin_area} psej={18*fin_perim+sd_perim} pdej={18*fin_perim+sd_perim}  $ switch drop at mid code
Nrds  r      vdd    rn     vss  nmos_slvt  l=20n   nfin=14  asej={14*fin_area} adej={14*fin_area} psej={14*fin_perim+sd_perim} pdej={14*fin_perim+sd_perim}
Nrdn  rn     ng     vss    vss  nmos_lvt   l=60n   nfin=30  asej={30*fin_area} adej={30*fin_area} psej={30*fin_perim+sd_perim} pdej={30*fin_perim+sd_perim}  $ 3 units

* ---- replica amplifier -------------------------------------------------------
Natn  an     nbias  vss    vss  nmos_slvt  l=60n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}  $ 1 bias unit
Nan1  aa     r      an     vss  nmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nan2  pg     out    an     vss  nmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nal1  aa     aa     vdd    vdd  pmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nal2  pg     aa     vdd    vdd  pmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Natp  ap     pbias  vdd    vdd  pmos_slvt  l=120n  nfin=32  asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}  $ 1 bias unit
Nap1  ab     r      ap     vdd  pmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nap2  ac     out    ap     vdd  pmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
* The p-input half is folded through mirrors because its tail sits above the
* up gate when the output is near the low end of the window.
Nak1  ab     ab     vss    vss  nmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nak2  ac     ac     vss    vss  nmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nam1  pg     ab     vss    vss  nmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nam2  ad     ac     vss    vss  nmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Naq1  ad     ad     vdd    vdd  pmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Naq2  pg     ad     vdd    vdd  pmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}

* ---- up sources --------------------------------------------------------------
* A unit is a third of the bias unit, so Icp = (13 + trim) units and no code
* step exceeds 1/13. Sources are low-threshold and run near weak inversion for
* headroom. A super-low-threshold segment that is switched off leaks several
* microamps at 125 C, which the replica cannot see.
Nus   xu     pg     vdd    vdd  pmos_lvt   l=60n   nfin=208 asej={208*fin_area} adej={208*fin_area} psej={208*fin_perim+sd_perim} pdej={208*fin_perim+sd_perim}  $ 13 units, always on
Nut0  xu     gu0    vdd    vdd  pmos_lvt   l=60n   nfin=16  asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+sd_perim} pdej={16*fin_perim+sd_perim}  $ 1 unit
Nut1  xu     gu1    vdd    vdd  pmos_lvt   l=60n   nfin=32  asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}  $ 2 units
Nut2  xu     gu2    vdd    vdd  pmos_lvt   l=60n   nfin=64  asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}  $ 4 units
Nut3  xu     gu3    vdd    vdd  pmos_lvt   l=60n   nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+sd_perim} pdej={128*fin_perim+sd_perim}  $ 8 units

* ---- down sources ------------------------------------------------------------
Nds   xd     ng     vss    vss  nmos_lvt   l=60n   nfin=130 asej={130*fin_area} adej={130*fin_area} psej={130*fin_perim+sd_perim} pdej={130*fin_perim+sd_perim}  $ 13 units, always on
Ndt0  xd     gd0    vss    vss  nmos_lvt   l=60n   nfin=10  asej={10*fin_area} adej={10*fin_area} psej={10*fin_perim+sd_perim} pdej={10*fin_perim+sd_perim}  $ 1 unit
Ndt1  xd     gd1    vss    vss  nmos_lvt   l=60n   nfin=20  asej={20*fin_area} adej={20*fin_area} psej={20*fin_perim+sd_perim} pdej={20*fin_perim+sd_perim}  $ 2 units
Ndt2  xd     gd2    vss    vss  nmos_lvt   l=60n   nfin=40  asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+sd_perim} pdej={40*fin_perim+sd_perim}  $ 4 units
Ndt3  xd     gd3    vss    vss  nmos_lvt   l=60n   nfin=80  asej={80*fin_area} adej={80*fin_area} psej={80*fin_perim+sd_perim} pdej={80*fin_perim+sd_perim}  $ 8 units

* ---- trim gating -------------------------------------------------------------
Nt0p  tb0    trim0  vdd    vdd  pmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nt0n  tb0    trim0  vss    vss  nmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nup0  gu0    tb0    pg     vdd  pmos_lvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nuo0  gu0    trim0  vdd    vdd  pmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Ndp0  gd0    trim0  ng     vss  nmos_lvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Ndo0  gd0    tb0    vss    vss  nmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nt1p  tb1    trim1  vdd    vdd  pmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nt1n  tb1    trim1  vss    vss  nmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nup1  gu1    tb1    pg     vdd  pmos_lvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nuo1  gu1    trim1  vdd    vdd  pmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Ndp1  gd1    trim1  ng     vss  nmos_lvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Ndo1  gd1    tb1    vss    vss  nmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nt2p  tb2    trim2  vdd    vdd  pmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nt2n  tb2    trim2  vss    vss  nmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nup2  gu2    tb2    pg     vdd  pmos_lvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nuo2  gu2    trim2  vdd    vdd  pmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Ndp2  gd2    trim2  ng     vss  nmos_lvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Ndo2  gd2    tb2    vss    vss  nmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nt3p  tb3    trim3  vdd    vdd  pmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nt3n  tb3    trim3  vss    vss  nmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nup3  gu3    tb3    pg     vdd  pmos_lvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Nuo3  gu3    trim3  vdd    vdd  pmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Ndp3  gd3    trim3  ng     vss  nmos_lvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}
Ndo3  gd3    tb3    vss    vss  nmos_rvt   l=20n   nfin=1   asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+sd_perim} pdej={1*fin_perim+sd_perim}

* ---- steering switches -------------------------------------------------------
Nuso  out    upb    xu     vdd  pmos_slvt  l=20n   nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+sd_perim} pdej={128*fin_perim+sd_perim}  $ 10 mV at 157 uA, window top
Nusi  idle   up     xu     vdd  pmos_slvt  l=20n   nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+sd_perim} pdej={128*fin_perim+sd_perim}
Ndso  out    dn     xd     vss  nmos_slvt  l=20n   nfin=96  asej={96*fin_area} adej={96*fin_area} psej={96*fin_perim+sd_perim} pdej={96*fin_perim+sd_perim}
Ndsi  idle   dnb    xd     vss  nmos_slvt  l=20n   nfin=96  asej={96*fin_area} adej={96*fin_area} psej={96*fin_perim+sd_perim} pdej={96*fin_perim+sd_perim}

* ---- idle buffer -------------------------------------------------------------
* Two five-transistor stages share the output, so the buffer follows from
* rail to rail. The idle capacitor absorbs the pump current during a pulse.
Nbtn  tn     nbias  vss    vss  nmos_slvt  l=60n   nfin=16  asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+sd_perim} pdej={16*fin_perim+sd_perim}  $ 2 bias units
Nbn1  ma     out    tn     vss  nmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nbn2  idle   idle   tn     vss  nmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nbl1  ma     ma     vdd    vdd  pmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nbl2  idle   ma     vdd    vdd  pmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nbtp  tp     pbias  vdd    vdd  pmos_slvt  l=120n  nfin=64  asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+sd_perim} pdej={64*fin_perim+sd_perim}  $ 2 bias units
Nbp1  mb     out    tp     vdd  pmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nbp2  idle   idle   tp     vdd  pmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nbk1  mb     mb     vss    vss  nmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Nbk2  idle   mb     vss    vss  nmos_slvt  l=40n   nfin=8   asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+sd_perim} pdej={8*fin_perim+sd_perim}
Cidle idle   vss    {1000f*cscale}

* ---- wire load ---------------------------------------------------------------
Cw1   rd     vss    {cwire*cscale}
Cw2   pg     vss    {cwire*cscale}
Cw3   ng     vss    {cwire*cscale}
Cw4   enb    vss    {cwire*cscale}
Cw5   ru     vss    {cwire*cscale}
Cw6   r      vss    {cwire*cscale}
Cw7   rn     vss    {cwire*cscale}
Cw8   an     vss    {cwire*cscale}
Cw9   aa     vss    {cwire*cscale}
Cw10  ap     vss    {cwire*cscale}
Cw11  ab     vss    {cwire*cscale}
Cw12  ac     vss    {cwire*cscale}
Cw13  ad     vss    {cwire*cscale}
Cw14  xu     vss    {cwire*cscale}
Cw15  xd     vss    {cwire*cscale}
Cw16  idle   vss    {cwire*cscale}
Cw17  tn     vss    {cwire*cscale}
Cw18  ma     vss    {cwire*cscale}
Cw19  tp     vss    {cwire*cscale}
Cw20  mb     vss    {cwire*cscale}
Cw21  gu0    vss    {cwire*cscale}
Cw22  gu1    vss    {cwire*cscale}
Cw23  gu2    vss    {cwire*cscale}
Cw24  gu3    vss    {cwire*cscale}
Cw25  gd0    vss    {cwire*cscale}
Cw26  gd1    vss    {cwire*cscale}
Cw27  gd2    vss    {cwire*cscale}
Cw28  gd3    vss    {cwire*cscale}
Cw29  tb0    vss    {cwire*cscale}
Cw30  tb1    vss    {cwire*cscale}
Cw31  tb2    vss    {cwire*cscale}
Cw32  tb3    vss    {cwire*cscale}
Cw33  out    vss    {cwire*cscale}

.ends cp
