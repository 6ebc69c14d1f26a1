Clock pair for the bobriq-measure reader tests
* Generator of measure_ngspice_clock.txt: run `ngspice -b measure_ngspice_clock.cir` here.

* ---- sources -----------------------------------------------------------------
* DIV runs 2 ps a cycle slow, so its edge error steps from 11 ps to 13 ps.
Vref      ref_src  0    PULSE(0 0.7 500p 20p 20p 480p 1n)
Vdiv      div_src  0    PULSE(0 0.7 511p 20p 20p 480p 1.002n)
Rref      ref_src  ref  50
Rdiv      div_src  div  50
Rref_load ref      0    1k
Rdiv_load div      0    1k

* ---- analysis ----------------------------------------------------------------
.tran 100p 2.5n 0 250p
.control
run
set wr_singlescale
set wr_vecnames
wrdata measure_ngspice_clock.txt v(ref) v(div)
.endc
.end
