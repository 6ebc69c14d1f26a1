# Setup miss of the clk_tap counter at the slow corner

In the first run of the logic's OpenROAD flow, with RVT cells only, the 11-bit clk_tap counter missed its 667 ps at the slow corner. Repair after global routing stopped at -72 ps against its 10 ps margin, and the routed design timed with its SPEF had -21.7 ps of setup slack, on the paths from counter.count[1] to counter.count[5] and its neighbours. The increment and the saturation check share one ripple of half adders, which synthesis built for 4000 ps, because ABC is given one clock period for the whole design and takes the first clock of the SDC (clk_ref). Sizing and buffering could not shorten the ripple enough.

The flow was then given LVT cells beside RVT (ASAP7_USE_VT = RVT LVT in flow/config.mk), so that synthesis and repair can speed the path. The second run met setup at the slow corner with 62.8 ps of slack after routing. Synthesis then mapped 675 cells to LVT, and the typical power taken the same way rose from 765 to 2,233 uW between the two runs. The cause of that rise was not analysed further. Both runs were flow/run.sh, timed by the flow bench's timing script. The 11-bit counter of the first run is no longer in the RTL, so no committed target reproduces the miss.

Since commit 27ebb3a the flow runs on RVT cells alone again, to halve the liberty files that every step reads (the failure note "CPU time of the logic's OpenROAD flow", section 7). The counter is now ten bits wide. Repair after global routing leaves its path at -5.1 ps against the 10 ps margin, and the routed design has 37.7 ps of setup slack at the slow corner, from `signoff sim signoff/bobriq.toml flow` at that commit.
