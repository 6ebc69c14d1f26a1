Loop filter values at the corner
* =============================================================================
* filter.sp    Filter element values at the corner
* =============================================================================

.include corner.inc

* ---- filter with its preset off ----------------------------------------------
Vdd      vdd      0        {vdd}
Vcp      cp       0        {vdd/2}
Xlf      vdd 0 cp vctrl 0 0 0 0 0 0 0  lf

* ---- analysis ----------------------------------------------------------------
* ngspice reads the values from the netlist, scaled by the corner's rscale and
* cscale. The idle preset leaves near-singular nodes at ff, so the operating
* point needs the shunt and a larger gmin.
.options rshunt=1e10 gmin=1e-11
.control
op
print @c.xlf.c1[capacitance] @r.xlf.r2[resistance] @c.xlf.c2[capacitance] @r.xlf.r3[resistance] @c.xlf.c3[capacitance]
rusage everything
.endc
.end
