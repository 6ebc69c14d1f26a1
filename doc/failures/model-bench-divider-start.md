# Model bench found no clk_div edge at tt and ff

After the initial state of the 2/3 cells moved out of div23.sp into the decks that need it, the model bench stopped at tt and ff with "no clk_div edge in char_divider.txt". Its divider deck runs 2.2 times 16 input periods, which holds the first output edges only when the cells start in the state that puts the first edge 14 input cycles in. From the state that the operating point gives, the chain divides correctly only from its third output period. At ss the first edge still came in time.

The divider deck of the model bench now sets the same initial state as the divider bench's deck, on all four cells.

The model bench at tt and ff (`signoff sim signoff/bobriq.toml model --corner tt`, and `--corner ff`) now sets the state. No committed bench runs the deck without it, so none reproduces the stop.
