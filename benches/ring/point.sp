Ring point of the loop's ring, vctrl held then ramped
* =============================================================================
* point.sp    Ring frequency and load on vctrl at one point
* =============================================================================
* Run in a folder holding corner.inc (benches/common.sh write_corner_include)
* and point.param, which overrides the defaults below. Writes ring.dat.

.include corner.inc

* ---- defaults ----------------------------------------------------------------
.param band=8 vctrl=0.35 hold=2.7n ramp=1.2n swing=0.03 tmax=4p
.include point.param

.param bit3={floor(band/8)}
.param bit2={floor(band/4) - 2*floor(band/8)}
.param bit1={floor(band/2) - 2*floor(band/4)}
.param bit0={band - 2*floor(band/2)}

.include ../ring_dut.sp

* ---- supplies and controls ---------------------------------------------------
Vdd      vdd      0        {vdd}
Vddl     vddl     0        {vdd}
Vctrl    vctrl    0        PWL(0 {vctrl} {hold} {vctrl} {hold + ramp} {vctrl + swing})
Vband3   band3    0        {bit3*vdd}
Vband2   band2    0        {bit2*vdd}
Vband1   band1    0        {bit1*vdd}
Vband0   band0    0        {bit0*vdd}

* ---- wire loads of the top ---------------------------------------------------
* The loop's own nets, so that the ring runs as it does inside the loop. Without
* them the ring ran 0.8 % fast against the whole loop at tt.
Cw1      pbias    0        {cwire*cscale}
Cw2      vctrl    0        {cwire*cscale}
Cw3      p0       0        {cwire*cscale}
Cw4      n0       0        {cwire*cscale}
Cw5      p1       0        {cwire*cscale}
Cw6      n1       0        {cwire*cscale}
Cw7      p2       0        {cwire*cscale}
Cw8      n2       0        {cwire*cscale}
Cw9      p3       0        {cwire*cscale}
Cw10     n3       0        {cwire*cscale}
Cw11     tap      0        {cwire*cscale}
Cw12     div_in   0        {cwire*cscale}

* ---- analysis ----------------------------------------------------------------
* The loop runs' options and maximum step, with no xmu, since xmu=0.4 moved the
* ring a further 1.0 % from the whole loop.
.ic v(p0)={vdd} v(p1)=0 v(p2)={vdd} v(p3)=0 v(n0)=0 v(n1)={vdd} v(n2)=0 v(n3)={vdd}
.options method=trap rshunt=1e10
.tran 1p {hold + ramp} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
run
wrdata ring.dat v(clk_i) i(vctrl)
rusage everything
.endc
.end
