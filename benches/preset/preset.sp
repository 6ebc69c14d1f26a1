Loop filter preset settling, accuracy and idle leakage
* =============================================================================
* preset.sp    Loop filter preset DAC at one corner
* =============================================================================
* By hand: ngspice -b benches/preset/preset.sp, in a folder whose .spiceinit
* loads the kit's OSDI model (benches/common.sh write_spiceinit writes one).

.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.include "../../spice/lf.sp"

.param vdd=0.7 rscale=1.0 cscale=1.0 cwire=0.15e-15
.param tref=4n tedge=20p rdrive=1k rroute=100 croute=5f cring=90f
.param code=14 moved=0 static=0 rhold=1e12 vhold=0.35
.param c5={floor(code/32)}                  c4={floor(code/16) - 2*floor(code/32)}
.param c3={floor(code/8) - 2*floor(code/16)} c2={floor(code/4) - 2*floor(code/8)}
.param c1={floor(code/2) - 2*floor(code/4)}  c0={code - 2*floor(code/2)}
.csparam period={tref}

* ---- supply ------------------------------------------------------------------
Vdd      vdd      0        {vdd}

* ---- logic outputs -----------------------------------------------------------
* The calibration's sequence from the logic's output flops: 32 for the search,
* 16 and 48 for the two counts, then the predicted code for 12 cycles and
* release. With moved = 1 a moved band's count at 32 comes before the predicted
* code. The dc values give the operating points, the code held with the preset
* on (static = 1) or the idle state.
.param hold5={moved + (1 - moved)*c5}  hold4={(1 - moved)*c4}  hold3={(1 - moved)*c3}
.param hold2={(1 - moved)*c2}          hold1={(1 - moved)*c1}  hold0={(1 - moved)*c0}
.param release={(37 + 12*moved)*tref}
Ven      en_src   0  dc {static*vdd}     pwl(0 {vdd} {release} {vdd} {release+tedge} 0)
Vb5      b5_src   0  dc {static*c5*vdd}  pwl(0 {vdd} {tref} {vdd} {tref+tedge} 0 {13*tref} 0 {13*tref+tedge} {vdd} {25*tref} {vdd} {25*tref+tedge} {hold5*vdd} {37*tref} {hold5*vdd} {37*tref+tedge} {moved*c5*vdd} {49*tref} {moved*c5*vdd} {49*tref+tedge} 0)
Vb4      b4_src   0  dc {static*c4*vdd}  pwl(0 0 {tref} 0 {tref+tedge} {vdd} {25*tref} {vdd} {25*tref+tedge} {hold4*vdd} {37*tref} {hold4*vdd} {37*tref+tedge} {moved*c4*vdd} {49*tref} {moved*c4*vdd} {49*tref+tedge} 0)
Vb3      b3_src   0  dc {static*c3*vdd}  pwl(0 0 {25*tref} 0 {25*tref+tedge} {hold3*vdd} {37*tref} {hold3*vdd} {37*tref+tedge} {moved*c3*vdd} {49*tref} {moved*c3*vdd} {49*tref+tedge} 0)
Vb2      b2_src   0  dc {static*c2*vdd}  pwl(0 0 {25*tref} 0 {25*tref+tedge} {hold2*vdd} {37*tref} {hold2*vdd} {37*tref+tedge} {moved*c2*vdd} {49*tref} {moved*c2*vdd} {49*tref+tedge} 0)
Vb1      b1_src   0  dc {static*c1*vdd}  pwl(0 0 {25*tref} 0 {25*tref+tedge} {hold1*vdd} {37*tref} {hold1*vdd} {37*tref+tedge} {moved*c1*vdd} {49*tref} {moved*c1*vdd} {49*tref+tedge} 0)
Vb0      b0_src   0  dc {static*c0*vdd}  pwl(0 0 {25*tref} 0 {25*tref+tedge} {hold0*vdd} {37*tref} {hold0*vdd} {37*tref+tedge} {moved*c0*vdd} {49*tref} {moved*c0*vdd} {49*tref+tedge} 0)

* rdrive is the output resistance of a small kit driver, and each route to
* the filter adds rroute and croute of wire.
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
* The ring's MOS capacitors load vctrl with 50 to 90 fF over the window, taken
* here as a capacitor at the larger value, beside the top's wire loads. In lock
* the pump holds cp, which Vhold does through Rhold at the idle points.
Xlf      vdd 0 cp vctrl preset_en preset5 preset4 preset3 preset2 preset1 preset0  lf
Cring    vctrl    0        {cring}
Cwcp     cp       0        {cwire*cscale}
Cwvctrl  vctrl    0        {cwire*cscale}
Rhold    cp       hold     {rhold}
Vhold    hold     0        {vhold}

* ---- analysis ----------------------------------------------------------------
* rshunt lets the held-code operating points converge. The idle points lower
* it to 1 TOhm, which adds under 1 pA to each filter node.
.options method=trap rshunt=1e10

.control
set num_threads=1
set norefvalue
let supply = @vdd[dc]
let half_step_mv = 1000*supply/128
let settled = vector(3)
let count_code = vector(3)
let count_code[0] = 16
let count_code[1] = 48
let count_code[2] = 32
let count_at = vector(3)
let count_at[0] = 9*period
let count_at[1] = 21*period
let count_at[2] = 33*period
let static_worst = 0
let preset_worst = 0
let count_worst = 0
let leak_worst = 0
let idle_worst = 0
let code = 14
let level = 0
let held = 0
let leak = 0
let idle = 0
let error = 0
let target = 0
let moved = 0
let ideal = 0
let released = 0
let stop = 0
let counts = 0
let when = 0
let reading = 0
let k = 0

* ---- settled codes -----------------------------------------------------------
alterparam static = 1
while code <= 50
  alterparam code = $&code
  reset
  op
  let error = 1000*abs(v(vctrl) - code/64*supply)
  if error > static_worst
    let static_worst = error
  end
  let k = 0
  while k < 3
    if code = count_code[k]
      let settled[k] = v(vctrl)
    end
    let k = k + 1
  end
  destroy all
  let code = code + 1
end

* ---- idle state --------------------------------------------------------------
* Five lock voltages across the control window, 0.15 V to vdd - 0.15 V.
alterparam static = 0
alterparam rhold = 1
while level <= 4
  let held = 0.15 + level*(supply - 0.3)/4
  alterparam vhold = $&held
  reset
  option rshunt=1e12
  op
  let leak = 1e9*abs(i(vhold))
  let idle = 1e6*abs(i(vdd))
  if leak > leak_worst
    let leak_worst = leak
  end
  if idle > idle_worst
    let idle_worst = idle
  end
  destroy all
  let level = level + 1
end
alterparam rhold = 1e12

* ---- preset sequences --------------------------------------------------------
* Every predicted code is reached from the second count at 48, and the ends of
* the range also from a moved band's count at 32. Each node is read 2 ns after
* release, so the switches' charge is included.
foreach case 14:0 21:0 27:0 31:0 37:0 43:0 50:0 14:1 50:1
  let target = `echo $case | cut -d: -f1`
  let moved = `echo $case | cut -d: -f2`
  alterparam code = $&target
  alterparam moved = $&moved
  reset
  let released = (37 + 12*moved)*period + 2n
  let stop = released + 0.5n
  tran 10p $&stop 0 20p
  let ideal = target/64*supply
  let counts = 2 + moved
  foreach node cp xlf.zero vctrl
    let k = 0
    while k < counts
      let when = count_at[k]
      meas tran reading find v($node) at=$&when > /dev/null
      let error = 1000*abs(reading - settled[k])
      if error > count_worst
        let count_worst = error
      end
      let k = k + 1
    end
    meas tran reading find v($node) at=$&released > /dev/null
    let error = 1000*abs(reading - ideal) + half_step_mv
    if error > preset_worst
      let preset_worst = error
    end
  end
  destroy all
end

* ---- figures -----------------------------------------------------------------
* cpu_s is this ngspice process's own user and system time, from /proc.
let user_ticks = `sed 's/^.*) //' /proc/$$/stat | cut -d' ' -f12`
let system_ticks = `sed 's/^.*) //' /proc/$$/stat | cut -d' ' -f13`
let tick_hz = `getconf -a | grep -i '^clk_tck ' | tr -s ' ' | cut -d' ' -f2`
let cpu = (user_ticks + system_ticks)/tick_hz
echo "preset_error_mv = $&preset_worst"
echo "count_settle_mv = $&count_worst"
echo "static_error_mv = $&static_worst"
echo "idle_current_ua = $&idle_worst"
echo "leak_na = $&leak_worst"
echo "cpu_s = $&cpu"
.endc

.end
