# Loop operating point fails at ff

The start run of the loop bench at ff (0.735 V, -40 C) stopped before its first step, with gmin stepping and source stepping both failing and "Timestep too small" at the initial point. A larger gmin, more stepping points and a higher iteration limit did not help. A deck of bias, refbuf, pfd and cp alone failed the same way at ff and passed once the PFD was taken out, and the same deck passed at tt and ss. The dynamic nodes of the TSPC flops have no DC path at -40 C. The loop decks now use xmu=0.4 and rshunt=1e10, as the divider decks do, and the ff operating point then converges through dynamic gmin stepping. The shunt holds a 1 fF node for about 10 us and moves the pump node by far less than a picosecond of phase.

The loop bench at ff (`make loop CORNER=ff N=20`) runs the decks with these options. The deck of bias, refbuf, pfd and cp was not committed, and no committed bench runs the loop without the options, so none reproduces the failure.
