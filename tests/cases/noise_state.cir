Inverter noise into a held output, for the bobriq-measure noise reader tests
* Generator of noise_state.txt: link $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
* here, load the kit's OSDI model in .spiceinit and run `ngspice -b noise_state.cir`.
.include 7nm_TT.pm
.temp 25

* ---- held inverter -----------------------------------------------------------
Vdd   vdd    0  0.7
Vin   in     0  0.35
Vout  out    0  dc 0.35  ac 1
Hs    sense  0  Vout  1
Nmn   out  in  0    0    nmos_slvt  l=20n  nfin=12
Nmp   out  in  vdd  vdd  pmos_slvt  l=20n  nfin=12

* ---- analysis ----------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
noise v(sense) vout lin 2 1e6 1e7 1
setplot noise1
wrdata noise_state.txt all
.endc
.end
