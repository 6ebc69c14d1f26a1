Pump current per trim code against vctrl
* =============================================================================
* pump.sp    Pump current per trim code against vctrl
* =============================================================================

.include corner.inc
.csparam supply={vdd}

* ---- supplies and bias -------------------------------------------------------
Vdd      vdd      0        {vdd}
Xbias    vdd 0 nbias pbias  bias
Xhdr     vdd 0 pbias  header_load
Cw1      nbias    0        {cwire*cscale}
Cw2      pbias    0        {cwire*cscale}

* ---- pump --------------------------------------------------------------------
Vup      up       0        0
Vupb     upb      0        {vdd}
Vdn      dn       0        0
Vdnb     dnb      0        {vdd}
Vtrim3   trim3    0        0
Vtrim2   trim2    0        0
Vtrim1   trim1    0        0
Vtrim0   trim0    0        0
Xcp      vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 vdd nbias pbias out  cp
Vout     out      0        {vdd/2}

.include ../header_load.sp

* ---- analysis ----------------------------------------------------------------
* UP or DN is held on and the output is swept as a DC source over the control
* window in nine points, one sweep a state. The sweeps converge by gmin
* stepping and never by direct iteration, and source stepping fails on them
* at ff, so direct iteration is skipped. Without the shunts the UP sweep at
* trim 5 found no operating point at ss and -40 C.
.options noopiter rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
let top = supply - 0.15
let step = (supply - 0.3) / 8
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = $code
  let bit3 = floor(value / 8)
  let bit2 = floor(value / 4) - 2 * floor(value / 8)
  let bit1 = floor(value / 2) - 2 * floor(value / 4)
  let bit0 = value - 2 * floor(value / 2)
  let level3 = bit3 * supply
  let level2 = bit2 * supply
  let level1 = bit1 * supply
  let level0 = bit0 * supply
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0

  * UP on
  alter vup dc = $&supply
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $&supply
  dc vout 0.15 $&top $&step
  wrdata pump_{$code}_up.txt i(vout)

  * DN on
  alter vup dc = 0
  alter vupb dc = $&supply
  alter vdn dc = $&supply
  alter vdnb dc = 0
  dc vout 0.15 $&top $&step
  wrdata pump_{$code}_dn.txt i(vout)
end
rusage everything
.endc
.end
