Loop filter preset transient between the two count codes
* =============================================================================
* preset.sp    Preset time constant of each filter node
* =============================================================================
* Run in a folder holding corner.inc (benches/common.sh write_corner_include)
* and preset.param, which overrides the defaults below.

.include corner.inc

* ---- defaults ----------------------------------------------------------------
* The preset holds code_low, moves to code_high at the first step and back at
* the second, each held for hold reference cycles. rdrive, rroute and croute
* are the logic's output flop and its route, as in benches/preset/preset.sp.
.param code_low=16 code_high=48 hold=12 tref=4n tedge=20p
.param rdrive=1k rroute=100 croute=5f cring=70f
.include preset.param

.param up_at={tref} down_at={tref + hold*tref} tstop={tref + 2*hold*tref}
.param l5={floor(code_low/32)}                          h5={floor(code_high/32)}
.param l4={floor(code_low/16) - 2*floor(code_low/32)}   h4={floor(code_high/16) - 2*floor(code_high/32)}
.param l3={floor(code_low/8) - 2*floor(code_low/16)}    h3={floor(code_high/8) - 2*floor(code_high/16)}
.param l2={floor(code_low/4) - 2*floor(code_low/8)}     h2={floor(code_high/4) - 2*floor(code_high/8)}
.param l1={floor(code_low/2) - 2*floor(code_low/4)}     h1={floor(code_high/2) - 2*floor(code_high/4)}
.param l0={code_low - 2*floor(code_low/2)}              h0={code_high - 2*floor(code_high/2)}

* ---- supplies ----------------------------------------------------------------
Vdd      vdd      0        {vdd}

* ---- logic outputs -----------------------------------------------------------
Ven_src  en_src   0  {vdd}
Vb5_src  b5_src   0  PWL(0 {l5*vdd} {up_at} {l5*vdd} {up_at+tedge} {h5*vdd} {down_at} {h5*vdd} {down_at+tedge} {l5*vdd})
Vb4_src  b4_src   0  PWL(0 {l4*vdd} {up_at} {l4*vdd} {up_at+tedge} {h4*vdd} {down_at} {h4*vdd} {down_at+tedge} {l4*vdd})
Vb3_src  b3_src   0  PWL(0 {l3*vdd} {up_at} {l3*vdd} {up_at+tedge} {h3*vdd} {down_at} {h3*vdd} {down_at+tedge} {l3*vdd})
Vb2_src  b2_src   0  PWL(0 {l2*vdd} {up_at} {l2*vdd} {up_at+tedge} {h2*vdd} {down_at} {h2*vdd} {down_at+tedge} {l2*vdd})
Vb1_src  b1_src   0  PWL(0 {l1*vdd} {up_at} {l1*vdd} {up_at+tedge} {h1*vdd} {down_at} {h1*vdd} {down_at+tedge} {l1*vdd})
Vb0_src  b0_src   0  PWL(0 {l0*vdd} {up_at} {l0*vdd} {up_at+tedge} {h0*vdd} {down_at} {h0*vdd} {down_at+tedge} {l0*vdd})
Ren      en_src   preset_en  {rdrive + rroute*rscale}
Rb5      b5_src   preset5    {rdrive + rroute*rscale}
Rb4      b4_src   preset4    {rdrive + rroute*rscale}
Rb3      b3_src   preset3    {rdrive + rroute*rscale}
Rb2      b2_src   preset2    {rdrive + rroute*rscale}
Rb1      b1_src   preset1    {rdrive + rroute*rscale}
Rb0      b0_src   preset0    {rdrive + rroute*rscale}
Cen      preset_en  0        {croute*cscale}
Cb5      preset5    0        {croute*cscale}
Cb4      preset4    0        {croute*cscale}
Cb3      preset3    0        {croute*cscale}
Cb2      preset2    0        {croute*cscale}
Cb1      preset1    0        {croute*cscale}
Cb0      preset0    0        {croute*cscale}

* ---- filter and its loads ----------------------------------------------------
* The pump is off during a preset, and its output and the ring's MOS
* capacitors load the filter as in the loop.
Xbias    vdd 0 nbias pbias  bias
Xhdr     vdd 0 pbias  header_load
Xcp      vdd 0 0 vdd 0 vdd vdd 0 0 0 0 nbias pbias cp  cp
Xlf      vdd 0 cp vctrl preset_en preset5 preset4 preset3 preset2 preset1 preset0  lf
Cring    vctrl    0        {cring}
Cw1      nbias    0        {cwire*cscale}
Cw2      pbias    0        {cwire*cscale}
Cw7      cp       0        {cwire*cscale}
Cw8      vctrl    0        {cwire*cscale}

.include ../header_load.sp

* ---- analysis ----------------------------------------------------------------
.options method=trap rshunt=1e10
.tran 1p {tstop} 0 20p
.csparam up_at={up_at}
.csparam down_at={down_at}
.csparam tstop={tstop}

.control
set wr_singlescale
set wr_vecnames
save v(cp) v(xlf.zero) v(vctrl)
run

* ---- time constants ----------------------------------------------------------
* Each node's time constant is the time from the logic's edge until it has
* covered 1 - 1/e of its step, the step's ends read just before each edge. A
* failed measure keeps its old value, so each is preset to -1 and tested.
let before_up = up_at - 10p
let before_down = down_at - 10p
let before_end = tstop - 10p
foreach node cp xlf.zero vctrl
  let v_low = -1
  let v_high = -1
  let v_back = -1
  let t_up = -1
  let t_down = -1
  meas tran v_low find v($node) at=$&before_up
  meas tran v_high find v($node) at=$&before_down
  meas tran v_back find v($node) at=$&before_end
  let level_up = v_low + (1 - exp(-1))*(v_high - v_low)
  let level_down = v_high + (1 - exp(-1))*(v_back - v_high)
  meas tran t_up when v($node)=$&level_up rise=1 from=$&up_at
  meas tran t_down when v($node)=$&level_down fall=1 from=$&down_at
  if v_low < 0 or v_high < 0 or v_back < 0 or t_up < 0 or t_down < 0
    echo "preset_missing = 1"
  end
  let tau_up = t_up - up_at
  let tau_down = t_down - down_at
  let step_mv = 1000*(v_high - v_low)
  echo "node = $node"
  echo "preset_step_mv = $&step_mv"
  echo "preset_tau_up_s = $&tau_up"
  echo "preset_tau_down_s = $&tau_down"
end
wrdata preset.txt v(cp) v(xlf.zero) v(vctrl)
rusage everything
.endc
.end
