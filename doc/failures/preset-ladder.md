# Preset ladder switch drop

The first preset ladder was switched by 64-fin RVT head and foot devices. They dropped 0.26 V and 0.16 V at tt, so the upper tap sat at 0.53 of vdd instead of 0.75. The switches are now 384-fin SLVT devices and the end resistors of the ladder are reduced by their resistance (30 and 35 Ohm for 50 Ohm), which puts the taps within 1.5% of vdd of 0.25, 0.50 and 0.75 of vdd at tt and ss. In the same runs a netlist column overflow joined two NAND device names to their drain nodes, so code 01 also enabled the middle tap. The preset settling runs at tt, ss and ff showed both.

The ladder has since been replaced by the 6-bit DAC in lf.sp, whose accuracy and settling the preset bench (benches/preset/preset.sp) measures at every corner.

Run: the same preset settling runs, in decks that were not committed. No committed bench runs the preset ladder, so none reproduces the drop or the joined names.
