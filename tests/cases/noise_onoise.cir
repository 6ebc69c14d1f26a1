Resistor noise for the bobriq-model noise reader tests
* Generator of noise_onoise.txt: run `ngspice -b noise_onoise.cir` here. Two
* 1 kOhm resistors in parallel at 27 C give 4kT * 500 Ohm = 8.287e-18 V^2/Hz.

V1    in   0  dc 0  ac 1
R1    in   out  1k
R2    out  0    1k

.control
set wr_singlescale
set wr_vecnames
noise v(out) v1 dec 2 1e3 1e5
setplot previous
wrdata noise_onoise.txt onoise_spectrum
.endc
.end
