Bias unit over temperature and pump trim steps
* =============================================================================
* pump.sp    Bias unit over temperature, pump trim and bias start
* =============================================================================
* signoff supplies the corner's models, temperature and parameters. By hand it
* runs at tt and ngspice's 27 C from a folder whose .spiceinit loads the OSDI
* model (benches/common.sh write_spiceinit).

.include "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
.include "../../spice/bias.sp"
.include "../../spice/cp.sp"
.include "../header_load.sp"

.param vdd       = 0.70
.param rscale    = 1.0
.param cscale    = 1.0
.param cwire     = 0.15e-15
.param fin_area  = 9.18e-16
.param fin_perim = 54e-9
.param sd_perim  = 68e-9

* The unit current times Rs at tt and 25 C, from signoff sim of this bench at
* --corner tt with the bias cell of the CTAT leg (schematic).
.param    iu_r_typ_mv = 169.65
.csparam  iu_r_typ    = {iu_r_typ_mv}
.csparam  rscale_set  = {rscale}

* ---- supply ------------------------------------------------------------------
* The operating points take the DC values, and the start-up run the ramps.
Vdd      vdd      0        DC {vdd} PWL(0 0 10u {vdd})

* ---- bias and its load -------------------------------------------------------
* The pump loads nbias and pbias as in the loop, its output held at mid window,
* and the ring's header loads pbias.
Xbias    vdd  0  nbias  pbias  bias
Xcp      vdd  0  up  upb  dn  dnb  trim3 trim2 trim1 trim0  en  nbias  pbias  out  cp
Xhdr     vdd  0  pbias  header_load
Vout     out      0        DC {vdd/2} PWL(0 0 10u {vdd/2})

* ---- unit probe --------------------------------------------------------------
* One pump mirror unit on pbias, its drain at mid window.
Nunit    unit  pbias  vdd  vdd  pmos_slvt  l=120n  nfin=32
+        asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+sd_perim} pdej={32*fin_perim+sd_perim}
Vunit    unit     0        DC {vdd/2} PWL(0 0 10u {vdd/2})

* ---- pump controls -----------------------------------------------------------
* The loop below sets each level. All start at 0 V, so the pump is off while
* the supply ramps.
Vup      up       0        0
Vupb     upb      0        0
Vdn      dn       0        0
Vdnb     dnb      0        0
Ven      en       0        0
Vtrim3   trim3    0        0
Vtrim2   trim2    0        0
Vtrim1   trim1    0        0
Vtrim0   trim0    0        0

* ---- wire load ---------------------------------------------------------------
Cw1      nbias    0        {cwire*cscale}
Cw2      pbias    0        {cwire*cscale}
Cw3      out      0        {cwire*cscale}

.options method=trap

.control

* ---- unit at the corner's temperature ----------------------------------------
op
let iu_ua       = i(vunit)*1e6
let iu_r_mv     = i(vunit)*@r.xbias.rs[resistance]*1e3
let rs_nom_kohm = @r.xbias.rs[resistance]/rscale_set*1e-3
let supply      = v(vdd)
let unit_90     = 0.9*i(vunit)
set supply      = "$&supply"
set unit_90     = "$&unit_90"
set unit_op     = "$&iu_ua"
print iu_ua iu_r_mv rs_nom_kohm

* ---- trim steps --------------------------------------------------------------
* Codes run from 0 to 15 with trim3 outermost. Each step is the mean of UP and
* DN against the code below it.
alter ven dc = $supply
set previous = 0
set step_max = 0
set step_min = 1e3
foreach b3 0 $supply
  foreach b2 0 $supply
    foreach b1 0 $supply
      foreach b0 0 $supply
        alter vtrim3 dc = $b3
        alter vtrim2 dc = $b2
        alter vtrim1 dc = $b1
        alter vtrim0 dc = $b0

        alter vup  dc = $supply
        alter vupb dc = 0
        alter vdn  dc = 0
        alter vdnb dc = $supply
        op
        let up = i(vout)*1e6
        set up = "$&up"

        alter vup  dc = 0
        alter vupb dc = $supply
        alter vdn  dc = $supply
        alter vdnb dc = 0
        op
        let dn   = -i(vout)*1e6
        let mean = ($up + dn)/2
        if $previous > 0
          let step = (mean/$previous - 1)*100
          if abs(step) > $step_max
            let step_max = abs(step)
            set step_max = "$&step_max"
          end
          if step < $step_min
            set step_min = "$&step"
          end
        else
          let icp_up0_ua = $up
          let icp_dn0_ua = dn
          print icp_up0_ua icp_dn0_ua
        end
        set previous = "$&mean"
      end
    end
  end
end
let icp_up15_ua       = $up
let icp_dn15_ua       = dn
let trim_step_max_pct = $step_max
let trim_step_min_pct = $step_min
print icp_up15_ua icp_dn15_ua trim_step_max_pct trim_step_min_pct

* ---- unit over temperature ---------------------------------------------------
* pump idle at code 8
alter vtrim3 dc = $supply
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter vdn    dc = 0
alter vdnb   dc = $supply
dc temp -40 125 5
let iu_r                 = i(vunit)*@r.xbias.rs[resistance]*1e3
let iu_r_temp_spread_pct = (vecmax(iu_r) - vecmin(iu_r))/(vecmax(iu_r) + vecmin(iu_r))*100
let iu_r_dev_pct         = vecmax(abs(iu_r/iu_r_typ - 1))*100
let iu_r_cold_mv         = iu_r[0]
let iu_r_hot_mv          = iu_r[length(iu_r) - 1]
print iu_r_temp_spread_pct iu_r_dev_pct iu_r_cold_mv iu_r_hot_mv

* ---- start from a supply ramp ------------------------------------------------
* The supply rises from 0 V in 10 us with the pump off. start_error_pct is the
* unit's distance from its operating point 5 us after the ramp, and
* start_vdd_v the supply at which the unit first reaches 90% of it.
alter ven    dc = 0
alter vtrim3 dc = 0
alter vupb   dc = 0
alter vdnb   dc = 0
tran 1n 15u 0 20n
meas tran unit_end find i(vunit) at=15u
meas tran start_vdd_v find v(vdd) when i(vunit)=$unit_90 rise=1
let start_error_pct = abs(unit_end*1e6/$unit_op - 1)*100
print start_error_pct

* ---- CPU time ----------------------------------------------------------------
* User and system time of this ngspice process so far, from its /proc entry,
* read as the preset bench reads it. ngspice lowers the case of a command
* line, hence the search for clk_tck.
let user_ticks   = `sed 's/^.*) //' /proc/$$/stat | cut -d' ' -f12`
let system_ticks = `sed 's/^.*) //' /proc/$$/stat | cut -d' ' -f13`
let tick_hz      = `getconf -a | grep -i '^clk_tck ' | tr -s ' ' | cut -d' ' -f2`
let cpu_s        = (user_ticks + system_ticks)/tick_hz
print cpu_s

.endc
.end
