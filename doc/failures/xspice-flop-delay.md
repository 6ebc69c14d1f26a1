# XSPICE flip-flop output delay

The first behavioural loop held UP and DN high together for a whole reference period, and the run then stopped with a time step too small. Each PFD output came 1 ns after its clock edge, although clk_delay was 10 ps. The d_dff model adds its own rise_delay and fall_delay (1 ns by default) after clk_delay, and the adc_bridge replaced a 1 fs delay, which is below its 1 ps limit, with its default. Both delays are now set explicitly in pfd_model.sp and div_model.sp (1 ps for the bridges and flop outputs), and the PFD outputs follow the reference by 18 ps. The fault was seen in a 10 ns run of the behavioural loop at tt. The behavioural loop is benches/behavioural/loop.sh, which no make target or sign-off bench runs now, so no committed target reproduces the fault.
