Run 1 of the loop bench, fitted loop from the logic's preset until settled
* =============================================================================
* settle.sp    Fitted loop settling from the filter preset
* =============================================================================
* Run in a folder holding corner.inc (benches/common.sh write_corner_include)
* and settle.param, which overrides the defaults below. Writes settle.txt.

.include corner.inc

* ---- defaults ----------------------------------------------------------------
.param ratio=20 trim=0 preset_code=32
.param fit_a0=5e9 fit_a1=3e9 fit_a2=0 fit_a3=0 fit_a4=0 fit_v0=0.35
.param fit_delay=45p fit_cload=60f
.param first=1.4n phase_error=200p logic_delay=100p
.param settle_ps=0.5 min_cycles=30 max_cycles=400 vlock=0.35
.include settle.param

* ---- sequence ----------------------------------------------------------------
* The filter starts at the 0.75 vdd count's code. The logic's output flops,
* clocked by clk_ref, put the predicted code on the preset from REF edge 1,
* and release it and turn the pump on at REF edge preset_cycles + 1. Cycle k
* of the settling run is REF edge preset_cycles + 1 + k. logic_delay stands
* for the reference buffer, the logic's clock tree and its flops.
*
* The fitted divider holds its phase until release, so the first DIV edge
* after release comes phase_error ahead of cycle 1 whatever the preset did.
* Its phase offset takes the ring at the predicted code's voltage from
* release to that edge.
.param count_code=48 preset_cycles=12
.param tref={1/fref}
.param vstart={count_code*vdd/64}
.param load_at={first + logic_delay}
.param release={first + preset_cycles*tref + logic_delay}
.param cycle_one={first + (preset_cycles + 1)*tref}
.param tstop={cycle_one + max_cycles*tref + 2.5n}
.param div_first={cycle_one - phase_error} vphase={preset_code*vdd/64} phase_start={release}
.param trim_at=1 next_trim={trim} next_ratio={ratio} ratio_at=1

* ---- reference ---------------------------------------------------------------
Vref     ref_src  0        PULSE(0 {vdd} {first} 20p 20p {tref/2 - 20p} {tref})

* ---- logic outputs -----------------------------------------------------------
* Each output is a kit driver (rdrive) and its route to the block, as in the
* preset bench.
.param rdrive=1k rroute=100 croute=5f
.param count5={floor(count_code/32)}                          code5={floor(preset_code/32)}
.param count4={floor(count_code/16) - 2*floor(count_code/32)} code4={floor(preset_code/16) - 2*floor(preset_code/32)}
.param count3={floor(count_code/8) - 2*floor(count_code/16)}  code3={floor(preset_code/8) - 2*floor(preset_code/16)}
.param count2={floor(count_code/4) - 2*floor(count_code/8)}   code2={floor(preset_code/4) - 2*floor(preset_code/8)}
.param count1={floor(count_code/2) - 2*floor(count_code/4)}   code1={floor(preset_code/2) - 2*floor(preset_code/4)}
.param count0={count_code - 2*floor(count_code/2)}            code0={preset_code - 2*floor(preset_code/2)}
Ven_src  en_src   0  PWL(0 0 {release} 0 {release+20p} {vdd})
Vpre_src pre_src  0  PWL(0 {vdd} {release} {vdd} {release+20p} 0)
Vb5_src  b5_src   0  PWL(0 {count5*vdd} {load_at} {count5*vdd} {load_at+20p} {code5*vdd} {release} {code5*vdd} {release+20p} 0)
Vb4_src  b4_src   0  PWL(0 {count4*vdd} {load_at} {count4*vdd} {load_at+20p} {code4*vdd} {release} {code4*vdd} {release+20p} 0)
Vb3_src  b3_src   0  PWL(0 {count3*vdd} {load_at} {count3*vdd} {load_at+20p} {code3*vdd} {release} {code3*vdd} {release+20p} 0)
Vb2_src  b2_src   0  PWL(0 {count2*vdd} {load_at} {count2*vdd} {load_at+20p} {code2*vdd} {release} {code2*vdd} {release+20p} 0)
Vb1_src  b1_src   0  PWL(0 {count1*vdd} {load_at} {count1*vdd} {load_at+20p} {code1*vdd} {release} {code1*vdd} {release+20p} 0)
Vb0_src  b0_src   0  PWL(0 {count0*vdd} {load_at} {count0*vdd} {load_at+20p} {code0*vdd} {release} {code0*vdd} {release+20p} 0)
Ren      en_src   cp_en      {rdrive + rroute*rscale}
Rpre     pre_src  preset_en  {rdrive + rroute*rscale}
Rb5      b5_src   preset5    {rdrive + rroute*rscale}
Rb4      b4_src   preset4    {rdrive + rroute*rscale}
Rb3      b3_src   preset3    {rdrive + rroute*rscale}
Rb2      b2_src   preset2    {rdrive + rroute*rscale}
Rb1      b1_src   preset1    {rdrive + rroute*rscale}
Rb0      b0_src   preset0    {rdrive + rroute*rscale}
Cen      cp_en      0        {croute*cscale}
Cpre     preset_en  0        {croute*cscale}
Cb5      preset5    0        {croute*cscale}
Cb4      preset4    0        {croute*cscale}
Cb3      preset3    0        {croute*cscale}
Cb2      preset2    0        {croute*cscale}
Cb1      preset1    0        {croute*cscale}
Cb0      preset0    0        {croute*cscale}

.include ../behavioural/ring_div_model.sp
.include ../loop_fitted.sp

* ---- analysis ----------------------------------------------------------------
* chgtol=1e-16 lets the kit's gate charges count in the truncation error: at
* 1e-15 lock_pp fell from 0.89 to 0.33 ps. The default trtol is kept, since
* with trtol=1 the run took 56 % more Newton iterations. At a 32 ps maximum
* step the run stopped on a timestep error at ref_in.
.options method=trap rshunt=1e10 chgtol=1e-16
.tran 1p {tstop} 0 16p
.csparam tref={tref}
.csparam cycle_one={cycle_one}
.csparam settle_ps={settle_ps}
.csparam min_cycles={min_cycles}
.csparam max_cycles={max_cycles}
.csparam level={vdd/2}
.csparam release={release}
.csparam vlock={vlock}

.control
set wr_singlescale
set wr_vecnames
save v(clk_ref) v(clk_div) v(vctrl) v(xlf.zero)

* ---- run until settled -------------------------------------------------------
* The run stops 2.5 ns after each REF edge from cycle 1 on, so the DIV edge
* paired with it is in the record, and ends at the first cycle k whose last
* two ten-cycle blocks of DIV - REF have means under settle_ps apart, and
* the block before them is as close to the first. A single pair of blocks
* met the rule at ff at cycle 41, on either side of the error's swing through
* its mean, with 2.06 ps peak to peak left in the last ten cycles.
let errors = vector(max_cycles + 1)
let cycle = 0
let settled = 0
let change = 0
let error = 0
let earliest = 0
let earlier = 0
let later = 0
let j = 0
let pause = cycle_one + 2.5n
stop when time > $&pause
run
while cycle < max_cycles
  let cycle = cycle + 1
  let window_from = cycle_one + (cycle - 1)*tref - 1n
  let window_to = window_from + 2n
  let edge_ref = -1
  meas tran edge_ref when v(clk_ref)=$&level rise=1 from=$&window_from to=$&window_to
  if edge_ref < 0
    echo "run1_missing_edge = $&cycle"
    break
  end
  let window_from = edge_ref - tref/2
  let window_to = edge_ref + tref/2
  let edge_div = -1
  meas tran edge_div when v(clk_div)=$&level rise=1 from=$&window_from to=$&window_to
  if edge_div < 0
    echo "run1_missing_edge = $&cycle"
    break
  end
  let error = 1e12*(edge_div - edge_ref)
  let errors[cycle] = error
  if cycle >= min_cycles
    let earliest = 0
    let earlier = 0
    let later = 0
    let j = 0
    while j < 10
      let earliest = earliest + errors[cycle - 29 + j]/10
      let earlier = earlier + errors[cycle - 19 + j]/10
      let later = later + errors[cycle - 9 + j]/10
      let j = j + 1
    end
    let change = later - earlier
    if abs(change) < settle_ps and abs(earlier - earliest) < settle_ps
      let settled = 1
      break
    end
  end
  if cycle >= max_cycles
    break
  end
  let pause = cycle_one + cycle*tref + 2.5n
  delete all
  stop when time > $&pause
  resume
end

* ---- record and figures ------------------------------------------------------
* The preset is read just before release and 2 ns after it, against the
* fitted ring's lock voltage vlock.
wrdata settle.txt v(clk_ref) v(clk_div) v(vctrl) v(xlf.zero)
let start_error = errors[1]
let before = release - 10p
let after = release + 2n
let preset_zero = -1
let release_zero = -1
meas tran preset_zero find v(xlf.zero) at=$&before
meas tran release_zero find v(xlf.zero) at=$&after
if preset_zero < 0 or release_zero < 0
  echo "run1_missing_preset = 1"
end
let preset_offset = 1000*(preset_zero - vlock)
let release_step = 1000*(release_zero - preset_zero)
echo "run1_preset_zero_v = $&preset_zero"
echo "run1_preset_offset_mv = $&preset_offset"
echo "run1_release_step_mv = $&release_step"
echo "run1_cycles = $&cycle"
echo "run1_settled = $&settled"
echo "run1_block_change_ps = $&change"
echo "run1_start_ps = $&start_error"
rusage everything
.endc
.end
