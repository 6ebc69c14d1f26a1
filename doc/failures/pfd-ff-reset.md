# PFD starts half set at ff

## 1. Symptom

At ff (0.735 V, -40 C) a deck of bias, refbuf, pfd and cp with PULSE inputs gave the wrong sign for REF-DIV offsets of 100 ps or more. At +100 ps (REF leading, code 5) it delivered -450 fC per cycle. DN rose at every DIV edge and stayed high until the next REF edge, and UP only pulsed for the reset width. Offsets of 0 and 50 ps were correct, and tt was correct.

## 2. Cause

The output node of each TSPC flop (u2, d2) has no DC path while its clock is low, because the precharged first stage holds the pull-up off and the clock holds the stack off. The reset loop (u2, AND, delay, rst, u1) is a loop of negative feedback at DC, so the operating point placed u2, d2 and rst near mid-rail. At tt, leakage pulled u2 and d2 high within the 5 ns before the first edge. At -40 C the leakage is far smaller, and both nodes were still at 0.345 V when the first REF edge came. The drivers read that level as set while the AND did not, so the first REF edge fired the reset and a DIV edge more than about 70 ps later set DN. The detector then kept that state, which is a valid one for DIV leading by one period minus the offset. With the old netlist and an initial condition forcing the idle state, the same ff run gave +14.9 fC.

## 3. Fix

A weak keeper (pmos_lvt, 1 fin, gate on the first driver output ue or de) is placed on each output node. It holds u2 and d2 high while idle, so the operating point has one idle solution. The 4-fin evaluating stack overrides it, and it is off while the flop is set, so the held state is unchanged. The change adds two devices.

## 4. Verification

The deck was rerun with the keepers at ff, tt and ss: code 5, C1 of 1 pF plus 50 pF on the pump output preset to vdd/2, each input through 200 ohm and its own refbuf, first edges at 5 ns. The table gives the net pump charge in the fourth reference cycle (20.9 to 24.9 ns) in fC, with REF leading taken as positive. The two earlier cycles agree within 1.5 fC.

| offset (ps) | ff     | tt     | ss     |
|-------------|--------|--------|--------|
| -2000       | -237.4 | -236.3 | -260.0 |
| -1000       | -128.0 | -128.7 | -138.7 |
| -200        | -25.5  | -26.4  | -29.4  |
| -100        | -12.4  | -13.2  | -15.1  |
| -20         | -1.75  | -2.46  | -3.42  |
| 0           | +1.00  | +0.29  | -0.38  |
| +20         | +4.06  | +3.29  | +2.82  |
| +100        | +14.8  | +14.2  | +14.8  |
| +200        | +28.3  | +27.6  | +29.6  |
| +1000       | +133.9 | +134.3 | +145.9 |
| +2000       | +259.8 | +259.9 | +286.6 |

The reset pulse was measured at vdd/2 on the rst node, and the overlap as the width of the later output at +100 ps. The keepers did not change the ff width (26.9 ps before, 27.2 ps after).

| corner | rst width (ps) | overlap (ps) |
|--------|----------------|--------------|
| ff     | 27.2           | 35.5         |
| tt     | 35.6           | 45.9         |
| ss     | 48.6           | 61.9         |

The rst width at ff is below the 30 ps target and is not corrected by this change.

The decks of sections 1 to 4 were not committed, and no committed bench runs the PFD without its keepers, so none reproduces the wrong sign. The model bench's PFD and pump transfer (char_pfd, `signoff sim signoff/bobriq.toml model --corner C`) measures the charge around zero phase at every corner.

## 5. Reset pulse spread

The reset pulse is the time for which UP and DN are both above vdd/2 with the two inputs aligned. The plan holds it between 30 and 50 ps at every corner. With the first reset path (NAND, inverter, NMOS-starved inverter, inverter) it was 31.95 ps at ff, 41.0 ps at tt and 55.0 ps at ss, so ss was out of range, and ff sat 2 ps above the floor. The starved inverter added only 4.8 ps at ff and 8.0 ps at ss, and the six plain gates of the loop spread by 1.7 from ff to ss, more than the 1.67 that the range allows. Lengthening the delay alone would therefore have moved ss further out.

## 6. Fix

The NAND now drives a single inverter whose pull-up is starved by a 16-fin pmos_slvt with its gate at 93/140 of vdd, so rst rises through the starved device and falls through an unstarved 4-fin NMOS. The two plain inverters of the old path are gone. The starved edge is 8.0 ps at ff and 10.3 ps at ss, and with less gate drive (40k instead of 47k on top) it was 15.0 ps at ff against 11.6 ps at ss, so its current rises with temperature as intended. The bias was set between those points for equal margin at ff and ss.

## 7. Verification after the fix

The PFD reset testbench (pfd_reset) drives REF and DIV from equal 20 ps edge sources through 50 ohm and a refbuf each, loads the PFD with the charge pump at trim 8, the loop filter and the logic inputs, and reads the third edge pair. It runs on the schematic as `make pfd CORNER=C`. The figures of the table were taken before that target existed, at commit 9506bea and before it, in runs whose command was not recorded. The last column is the summed analysis time of the log, which the bench printed as cpu_s at that commit (failure note "Bench CPU time was the clock time of the analyses").

| corner | both high before (ps) | both high after (ps) | rst width after (ps) | DN ahead of UP (ps) | Analysis (s) |
|--------|-----------------------|----------------------|----------------------|---------------------|--------------|
| ff     | 31.95                 | 32.61                | 24.85                | 4.11                | 33.2    |
| tt     | 41.0                  | 38.23                | 30.82                | 5.52                | 38.3    |
| ss     | 55.02                 | 47.34                | 39.34                | 8.37                | 26.2    |

`make pfd CORNER=tt` and `make pfd CORNER=ff` at commit fd1c7ed gave the same figures after the change to the hundredth of a picosecond, in 35.8 and 32.3 CPU-s (cpu_s, now the CPU time of the bench's processes). `make pfd CORNER=ss` at commit fb28b7e gave 47.33, 39.34 and 8.38 ps, within 0.01 ps of the table, in 24.6 CPU-s.

DN rises 4 to 8 ps ahead of UP, as before the change (4.12 ps at ff, 5.53 at tt and 8.39 at ss). Its cause was not traced. With REF leading by 100 ps at ff, UP was 131.8 ps wide and DN 36.2 ps, so the sign is unchanged. With the inputs 20 ps apart, the output on the leading side was the wider one, by the amounts below (UP minus DN), so there is no dead zone at that offset. The lead of DN shows as the asymmetry between the two signs. The pump transfer table of Section 4 was not rerun with the new reset path.

| corner | REF 20 ps ahead (ps) | DIV 20 ps ahead (ps) |
|--------|----------------------|----------------------|
| ff     | +15.4                | -25.6                |
| tt     | +14.3                | -27.0                |
| ss     | +12.1                | -30.2                |
