# Preset DAC falls before its switch opens at release

The logic clears the preset code on the same reference edge that releases the preset. In the first DAC draft each bit reached the DAC through two inverters within a few tens of picoseconds, while the output switch turned off only after two buffer stages had swung its large gates. The DAC output therefore fell toward 0 V while the switch was still on, and C2 lost charge through it. Read 2 ns after release, the zero node had moved by up to 3.1 mV at ff, 125 °C and 0.665 V and by 3.3 mV at ss with passives at 0.8, a third of the 9.5 mV that the predicted preset may spend beside its half step.

Each bit now passes through an RC of 20 kΩ and 30 fF before its driver. In transient runs of the bench's sequence at code 43, which were not committed, the switch was fully off at least 290 ps before the first driver moved (ss, 125 °C, passives at 0.8) and 760 ps before it at ss and −40 °C. The release step that remains, under 0.9 mV on the zero node, is the switches' own channel charge, falling at low codes and rising at high ones.

Run: the preset bench, benches/preset/preset.sp, by `signoff sim signoff/bobriq.toml preset --corner ff --at temp=125 --at vdd=0.665` and `--corner ss --at rscale=0.8 --at cscale=0.8`. The bench reads every node 2 ns after release, so preset_error_mv carries any such step. The draft without the bit delay was not committed, so no committed file reproduces the failure.
