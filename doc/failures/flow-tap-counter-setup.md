# Setup miss of the clk_tap counter at the slow corner

In the first run of the logic's OpenROAD flow, with RVT cells only, the 11-bit clk_tap counter missed its 667 ps at the slow corner. Repair after global routing stopped at -72 ps against its 10 ps margin, and the routed design timed with its SPEF had -21.7 ps of setup slack, on the paths from counter.count[1] to counter.count[5] and its neighbours. The increment and the saturation check share one ripple of half adders, which synthesis built for 4000 ps, because ABC is given one clock period for the whole design and takes the first clock of the SDC (clk_ref). Sizing and buffering could not shorten the ripple enough.

The flow now offers LVT cells beside RVT (ASAP7_USE_VT = RVT LVT in flow/config.mk), so that synthesis and repair can speed the path. The second run met setup at the slow corner with 62.8 ps of slack after routing. Synthesis now maps 675 cells to LVT, and the typical power taken the same way rose from 765 to 2,233 uW between the two runs. The cause of that rise was not analysed further. Both runs were flow/run.sh, timed by the flow bench's timing script. `make flow` runs the flow with LVT cells beside RVT, and no committed setting runs it with RVT cells alone, so no committed target reproduces the miss.
