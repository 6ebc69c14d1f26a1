# Divider bench stopped on a second copy of div23

The first run of the divider bench through `signoff sim signoff/bobriq.toml divider --corner tt` stopped in its first ring-table point. The ngspice log held "redefinition of .subckt div23, ignored" followed by "Mismatch: 3 formal but 0 actual params" and "Syntax error: letter [$]" at every instance of div23 inside div.

The bench netlist holds each listed cell with the subcircuits under it, so div23 arrives once with div and once on its own. ngspice turns the `.param` line inside a subcircuit into formal parameters, and the ignored second copy leaves the instances of the first with no values for them. The same deck with one copy removed ran without error.

The bench now writes cells_once.sp in its run folder, in which an exact repeat of a subcircuit is dropped, and it stops if a name is defined two different ways. The ring table and the divider decks include that file. The rerun at tt completed.

The rerun was the same command. No committed bench lists div23 twice without the guard, so none reproduces the stop.
