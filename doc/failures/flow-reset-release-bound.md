# Reset release bound of the ring-clock synchronisers

The first run of the logic's OpenROAD flow reported -907 ps of setup slack at the floorplan step on the reset pins of the clk_tap reset synchroniser, and repair could not move it. The SDC bounded the path from rst_n into the reset synchronisers of clk_tap and clk_div by one period of the receiving clock. A set_max_delay from an input port counts the port's input delay, which is 800 ps against clk_ref, so a bound of 667 ps could never be met. The bound is now the input delay plus one receiving period, which holds the path inside the block to one period as intended. The run was flow/run.sh, before the flow bench existed. `make flow` runs the flow bench with the bound as it now stands, and no committed SDC holds the old bound, so no committed target reproduces the miss.
