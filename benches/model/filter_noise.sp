Loop filter noise at vctrl with the pump node open
* =============================================================================
* filter_noise.sp    Filter resistor noise at vctrl
* =============================================================================

.include corner.inc

* ---- filter with its preset off ----------------------------------------------
* The pump node is left open, so every resistor's noise reaches vctrl through
* the filter alone. The model adds the ring's load and the loop.
Vdd      vdd      0        dc {vdd}  ac 0
Xlf      vdd 0 cp vctrl 0 0 0 0 0 0 0  lf

* ---- analysis ----------------------------------------------------------------
.options rshunt=1e10 gmin=1e-11
.control
set wr_singlescale
set wr_vecnames
noise v(vctrl) vdd dec 10 1e3 1e12
setplot previous
wrdata filter.txt onoise_spectrum
rusage everything
.endc
.end
