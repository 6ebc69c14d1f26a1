PFD and pump charge per cycle against phase, into the loop filter
* =============================================================================
* pfd.sp    PFD and pump transfer around zero phase
* =============================================================================
* Run in a folder holding corner.inc (benches/common.sh write_corner_include)
* and pfd.param, which overrides the defaults below. Writes pfd.txt.

.include corner.inc

* ---- defaults ----------------------------------------------------------------
* phase1 is a settling cycle, and the others alternate in sign so that the
* filter stays near vstart. div_lead centres the sweep at the PFD inputs,
* since the divbuf path is 5 to 11 ps slower than refbuf.
.param trim=8 vstart=0.35 cring=70f ring_current=3.5m div_lead=7p tstep=5p
.param phase1=0    phase2=-2p  phase3=2p   phase4=-6p  phase5=6p   phase6=-10p
.param phase7=10p  phase8=-15p phase9=15p  phase10=-25p phase11=25p
.include pfd.param

.param tref=4n first=1n cycles=11
.param tstop={first + cycles*tref - 0.4n}
.param trim3={floor(trim/8)}                    trim2={floor(trim/4) - 2*floor(trim/8)}
.param trim1={floor(trim/2) - 2*floor(trim/4)}  trim0={trim - 2*floor(trim/2)}
.param d1={first - div_lead + phase1}            d2={first + tref - div_lead + phase2}
.param d3={first + 2*tref - div_lead + phase3}   d4={first + 3*tref - div_lead + phase4}
.param d5={first + 4*tref - div_lead + phase5}   d6={first + 5*tref - div_lead + phase6}
.param d7={first + 6*tref - div_lead + phase7}   d8={first + 7*tref - div_lead + phase8}
.param d9={first + 8*tref - div_lead + phase9}   d10={first + 9*tref - div_lead + phase10}
.param d11={first + 10*tref - div_lead + phase11}

* ---- supplies and clocks -----------------------------------------------------
Vdd      vdd      0        {vdd}
Vddl     vddl     0        {vdd}
Vref     ref_src  0        PULSE(0 {vdd} {first} 20p 20p {tref/2 - 20p} {tref})
Rref     ref_src  ref_in   50
Vdiv     div_src  0        PWL(0 0
+        {d1} 0 {d1+20p} {vdd} {d1+tref/2} {vdd} {d1+tref/2+20p} 0
+        {d2} 0 {d2+20p} {vdd} {d2+tref/2} {vdd} {d2+tref/2+20p} 0
+        {d3} 0 {d3+20p} {vdd} {d3+tref/2} {vdd} {d3+tref/2+20p} 0
+        {d4} 0 {d4+20p} {vdd} {d4+tref/2} {vdd} {d4+tref/2+20p} 0
+        {d5} 0 {d5+20p} {vdd} {d5+tref/2} {vdd} {d5+tref/2+20p} 0
+        {d6} 0 {d6+20p} {vdd} {d6+tref/2} {vdd} {d6+tref/2+20p} 0
+        {d7} 0 {d7+20p} {vdd} {d7+tref/2} {vdd} {d7+tref/2+20p} 0
+        {d8} 0 {d8+20p} {vdd} {d8+tref/2} {vdd} {d8+tref/2+20p} 0
+        {d9} 0 {d9+20p} {vdd} {d9+tref/2} {vdd} {d9+tref/2+20p} 0
+        {d10} 0 {d10+20p} {vdd} {d10+tref/2} {vdd} {d10+tref/2+20p} 0
+        {d11} 0 {d11+20p} {vdd} {d11+tref/2} {vdd} {d11+tref/2+20p} 0)
Rdiv     div_src  div_in   50

* ---- trim --------------------------------------------------------------------
Vtrim3   trim3    0        {trim3*vdd}
Vtrim2   trim2    0        {trim2*vdd}
Vtrim1   trim1    0        {trim1*vdd}
Vtrim0   trim0    0        {trim0*vdd}

* ---- bias, buffers, detector, pump and filter --------------------------------
* The filter's preset is off, its codes held at 0 as in lock. The pump's
* current reaches the filter through Vsense.
Xbias    vdd 0 nbias pbias  bias
Xhdr     vdd 0 pbias  header_load  ring_current={ring_current}
Xrefbuf  vdd 0 ref_in clk_ref  refbuf
Xdivbuf  vdd 0 div_in clk_div  divbuf
Xpfd     vdd 0 clk_ref clk_div up upb dn dnb  pfd
Xcp      vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 vdd nbias pbias pump  cp
Vsense   pump     cp       0
Xlf      vdd 0 cp vctrl 0 0 0 0 0 0 0  lf
Cring    vctrl    0        {cring}

* ---- wire and logic loads ----------------------------------------------------
Cw1      nbias    0        {cwire*cscale}
Cw2      pbias    0        {cwire*cscale}
Cw3      up       0        {cwire*cscale}
Cw4      upb      0        {cwire*cscale}
Cw5      dn       0        {cwire*cscale}
Cw6      dnb      0        {cwire*cscale}
Cw7      cp       0        {cwire*cscale}
Cw8      vctrl    0        {cwire*cscale}
Xlog_ref 0 vddl clk_ref log_ref  INVx4_ASAP7_75t_R
Xlog_div 0 vddl clk_div log_div  INVx4_ASAP7_75t_R
Cll_ref  log_ref  0        {2.3f*cscale}
Cll_div  log_div  0        {2.3f*cscale}

.include ../header_load.sp

* ---- analysis ----------------------------------------------------------------
* The filter nodes start at vstart. Source stepping finds the operating point
* at once, where direct iteration and gmin stepping take about 2,700 Newton
* iterations at tt before they give up.
.ic v(cp)={vstart} v(xlf.zero)={vstart} v(vctrl)={vstart}
.options method=trap xmu=0.4 rshunt=1e10 noopiter gminsteps=0
.tran 1p {tstop} 0 {tstep}

.control
set wr_singlescale
set wr_vecnames
save v(clk_ref) v(clk_div) v(up) v(dn) i(vsense) v(vctrl)
run
wrdata pfd.txt v(clk_ref) v(clk_div) v(up) v(dn) i(vsense) v(vctrl)
rusage everything
.endc
.end
