# Preset run stalls at ff

At ff (0.735 V, -40 C) the preset settling run stopped with "Timestep too small" at node cp as preset_en rose, and with a start at 0.75 of vdd the operating point failed outright. The same runs passed at tt and ss. The off switches and the idle ladder carry almost no current at -40 C, so the solver meets near-singular nodes when the switches turn on. With gmin=1e-11 (ten times the default) every code ran at ff and settled to within 0.01 mV in 32 ns. The filter itself is unchanged, and a bench that presets lf at ff needs that option.

The ladder has since been replaced by the 6-bit DAC in lf.sp. The preset bench (benches/preset/preset.sp) runs its settling at ff and at the crossings with rshunt=1e10 in place of the larger gmin (preset bench operating points and time step).

Run: preset settling runs of lf at tt, ss and ff, in decks that were not committed. No committed bench runs the preset settling, so none reproduces the stall, and the loop model takes the preset time constant as a typed value.
