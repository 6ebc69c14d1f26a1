# BOBRIQ datasheet

## 1. Design

BOBRIQ is an integer-N charge-pump PLL that makes the four quarter-rate clocks of a forwarded-clock die-to-die transmitter (I, Q, IB and QB) at 4.0 to 5.0 GHz from a 250 MHz reference, with N = 16 to 20. It is designed on the ASAP7 predictive FinFET models for 0.7 V ±5% and −40 to 125 °C, and its analog blocks are pre-layout: every figure of them in this datasheet is a schematic figure, simulated with junction areas from the fin count of each device and 0.15 fF of estimated wire on every local net. Only the logic is laid out, by the OpenROAD flow of section 13.

The oscillator is a four-stage pseudo-differential inverter ring with cross-coupled inverters in every stage and a crossed wrap. Each of its eight nodes carries a 4-bit switched-capacitor bank, which sets one of 16 bands, and MOS capacitors that tune inside the band. The MOS capacitors are split so that the tuning curve is flat over the middle half of the control window. SLVT devices have their channel on a node that a source follower holds below vctrl, and cover the upper three quarters of the window, while SRAM-threshold devices on vctrl itself cover its bottom quarter. This is the band scheme of the rotary travelling-wave oscillator of "A 12 GHz 30 mW 130 nm CMOS Rotary Travelling Wave Voltage Controlled Oscillator" (Section 3), carried to a ring. Frequency rises with vctrl and falls with the band code, so band 0 is the fastest.

The blocks are listed in the table below. Each is one subcircuit in spice/.

| Block | File | Function |
|---|---|---|
| bias | bias.sp | Beta-multiplier with start-up and a CTAT leg (a PMOS gate-source voltage over a resistor of the same kind) summed into the output mirror, 16.5 µA unit whose product with R is flat over temperature, nbias and pbias mirror gates |
| refbuf | refbuf.sp | Two inverters that square the 250 MHz reference |
| pfd | pfd.sp | Tri-state PFD of two TSPC flip-flops, reset through a delay against the dead zone |
| cp | cp.sp | Source-switched pump, idle branch held by a unity-gain buffer, replica loop that matches UP to DN, Icp = Iu × (13 + trim) with Iu a third of the bias unit |
| lf | lf.sp | Third-order filter with a 6-bit binary-weighted resistor DAC that presets all three capacitor nodes to code/64 of vdd |
| vco | vco.sp | Four-stage ring, 16-band bank and split MOS capacitors on every node, source follower below vctrl, PMOS header from pbias |
| outbuf | outbuf.sp | One first-stage inverter on each ring node, drivers for I = p0, Q = p2, IB = n0, QB = n2, and the divider tap from p1 |
| divbuf | divbuf.sp | Drives the divider from the tap |
| div23, div | div23.sp, div.sp | Four TSPC 2/3 cells in a modulus chain, N = 16 + p, with tap8 = fvco/8 from the third cell |
| bobriq | bobriq.sp | The top, which wires the blocks |
| ctrl | rtl/*.sv | Calibration and lock logic on clk_ref, top module bobriq_ctrl (section 4) |

## 2. Ports

The ports of the top subcircuit are listed in the table below. Codes are static CMOS levels.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V analog supply and ground |
| ref_in | input | 250 MHz reference |
| band3..band0 | input | Band code, 0 fastest |
| trim3..trim0 | input | Pump trim, Icp = Iu × (13 + trim), Iu = 5.66 µA at tt |
| ratio3..ratio0 | input | N − 16 |
| cp_en | input | Pump enable |
| preset_en, preset5..preset0 | input | Filter preset enable and code. While preset_en is high the filter's nodes go to code/64 of vdd. The logic drives code 0 while preset_en is low, and the DAC then draws no current. |
| clk_i, clk_q, clk_ib, clk_qb | output | Quadrature clocks, each for one serializer clock input |
| clk_ref, clk_div, clk_tap | output | Reference, divided clock and fvco/8 for the logic |

## 3. Loop filter and dynamics

The filter is sized on the whole network, with the third pole, the load of C3 on C1 and the 2 ns sampling delay included, for a target open-loop unity-gain frequency of 7.75 MHz, the geometric centre of 5 to 12 MHz, at Icp·Kvco/N = 150 µA × 90 MHz/V. The ctest case margin_plan_loop (`make check`), the plan's filter at that gain with the 2 ns delay, gives 59.7 deg at 7.64 MHz from the model's equations. Its values are given in the table below, each spread by ±20% over the corners.

| Element | Value |
|---|---|
| C1 | 1.0 pF |
| R2, C2 | 3.7 kΩ, 31 pF |
| R3 | 14 kΩ |
| C3 | 20 fF, plus the ring's MOS capacitance on vctrl, 50 fF at mid window and about 90 fF at the window bottom (section 5) |

Bandwidth in this datasheet is the open-loop unity-gain frequency, where the phase margin is taken. The closed-loop −3 dB bandwidth and peaking are given beside it. The calibration trims the pump so that Icp·Kvco/N lands at 13,500 A·Hz/V, with Kvco taken from the two-point count (section 4). Because the ring's local slope stays within 10% of that secant over the middle half of the window, the trimmed loop gain follows it there.

The trim sees Kvco alone, so the loop gain holds only if the pump current times R2 holds. The bias's unit current therefore sums a PTAT current from a beta-multiplier deep in weak inversion (a ratio of 8, 6.4 µA at tt) with a CTAT current, the source-gate voltage of a PMOS at 0.13 µA a fin held across a resistor of the same kind as the core's. The two resistors scale together with the corner's passives, so the unit current times R is set by the two voltages alone, and their temperature slopes cancel. The pump's unit is a third of the bias unit, and its base of 13 units keeps every trim step at or under 7.7%. The table below gives the pump bench's figures, from the schematic. The bench holds the bias with the pump on its mirrors, sweeps the temperature from −40 to 125 °C at the corner's process, supply and passives, steps the trim through its 16 codes at mid window, and ramps the supply from 0 V.

<!-- results: pump -->
The table below gives figures of the pump bench from the clean-clone CI run of 2026-12-22 (bash .ci/run in a fresh clone with an empty HOME at commit 6259e5d, signoff 1.6c). A blank cell is a figure that the bench did not print at that corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Bias unit current at the corner (uA) | 16.466 | 13.521 | 21.413 |
| Unit current times R at the corner (mV) | 169.6 | 167.12 | 176.45 |
| Unit current times R at -40 C (mV) | 172.56 | 169.31 | 176.45 |
| Unit current times R at 125 C (mV) | 171.08 | 167.11 | 175.64 |
| Spread over -40 to 125 C (%) | 1.1437 | 1.2433 | 1.0129 |
| Largest distance from the typical value (%) | 1.7125 | 2.6518 | 4.0061 |
| Pump UP current at trim 0, mid window (uA) | 73.645 | 61.155 | 95.79 |
| Pump DN current at trim 0, mid window (uA) | 73.663 | 60.537 | 95.832 |
| Pump UP current at trim 15, mid window (uA) | 158.29 | 130.4 | 206 |
| Pump DN current at trim 15, mid window (uA) | 158.3 | 129.28 | 206.03 |
| Largest step between adjacent trim codes (%) | 7.6721 | 7.5259 | 7.6803 |
| Unit current after a supply ramp against its operating point (%) | 0.00018219 | 7.396e-05 | 0.0001401 |
<!-- end -->

The preset drives C2's node through a switch from a binary-weighted resistor DAC (40 Ω for the MSB to 1,280 Ω for the LSB, 20 Ω at its output), whose six drivers each drop the same share of their leg so that their resistance cancels in the ratio. cp and vctrl are tied to C2's node while the preset is on. Each bit reaches its driver through 0.6 ns of RC, so the switch opens before the DAC falls to code 0 on the edge that releases the preset. The DAC draws 5.5 to 8.1 mA at tt while it is on and no current while it is off, and its idle switch is parked so that both of its filter-side devices are reverse-biased by the lock voltage's distance to a rail. The table below gives the preset bench's figures, from the schematic. The bench drives the preset pins as the logic's output flops would, through the sequence of a cold start (code 32, 16, 48, then a predicted code for 12 cycles and the release), and loads vctrl with 90 fF for the ring.

<!-- results: preset -->
The table below gives figures of the preset bench from the clean-clone CI run of 2026-12-22 (bash .ci/run in a fresh clone with an empty HOME at commit 6259e5d, signoff 1.6c). A blank cell is a figure that the bench did not print at that corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst preset error with the half step, after 12 cycles (mV) | 6.33535 | 6.52606 | 7.48396 |
| Worst count preset error after 8 cycles (mV) | 0.000620493 | 0.0656504 | 0.000313302 |
| Worst settled error over codes 14 to 50 (mV) | 0.76206 | 1.13612 | 1.68564 |
| Supply current with the preset off (uA) | 0.133023 | 6.25054 | 0.0316468 |
| Leakage into the filter in lock (nA) | 2.46297 | 4.3424 | 4.10858 |
<!-- end -->

## 4. Calibration and logic

The logic runs on clk_ref at 250 MHz. It searches the band by counting clk_tap (fvco/8) with the ratio held at 16, trims the pump from two counts in the chosen band, and then watches lock. The counter runs on clk_tap, and its window and count cross between the domains through two-flop synchronisers. The sequence from reset release is given in the table below.

| Step | Action | Reference cycles |
|---|---|---|
| 1 | Pump off, ratio 16, filter preset to 0.50·vdd (code 32) | 16 |
| 2 | Binary band search, four steps of 8 settling and 32 counting cycles, then the neighbour across the target counted and the nearer band kept | 200 |
| 3 | 128-cycle counts at 0.25·vdd and 0.75·vdd (codes 16 and 48) after 8 settling cycles each, then the two-point line checked against the target | 273 |
| 3a | Only if the line misses the target: the band moves one step, one 40-cycle count at 0.50·vdd follows 8 settling cycles, and the line is carried to the new band | 67 |
| 4 | Trim and predicted preset code from the line (7 cycles, the last count's preset held), ratio N, 12 cycles at the predicted code, then the preset released and the pump turned on in one edge | 19 |
| 5 | Acquisition and lock: clk_div halved and sampled on the falling clk_ref edge alternates for 64 cycles | 65 and up |

The filter is preset in 64ths of vdd. With low and high the 128-cycle counts at codes 16 and 48, d = high − low, T = 16 N the count that N × 250 MHz would give, and e = 2T − low − high, the line through the two counts meets the target at 0.5 + e / (4d) of vdd. The logic uses the rules in the table below, whose constants are held once in rtl/bobriq_pkg.sv, from which the model's build and the benches' tools take them.

| Rule | Condition or value |
|---|---|
| Band reaches the target inside the window (0.15 V from each rail) | 7 \|e\| + 45 ≤ 8 d |
| Predicted preset code | 32 + round(16 e / d), clamped to 14 to 50 |
| Trim | round(53.43 × N / d) − 13, clamped to 0 to 15 |
| RATIO write in lock keeps the band | 7 \|e\| ≤ 4 d, the middle half of the window |
| Calibration fails | the target outside every band, or d under 6 |

The trim aims the loop gain Icp·Kvco/N at 13,500 A·Hz/V. One count of a 128-cycle window is 15.625 MHz and the count points lie 0.35 V apart at 0.7 V, so the pump current that gives the target is 13,500 × 0.35 / 15.625 MHz × N / d, and 53.43 is that current in pump units of 5.66 µA. The exact integer test of the logic is that code c passes when (2c + 25) d ≤ ⌊2 × 1,512,000 × N / 28,300⌋. When the band moves in step 3a, the difference is carried to the new band as d′ = round(40.96 × d × k² / s²), where k is the 40-cycle count and s the sum of the two 128-cycle counts, and the line of the new band is centred on its count at mid. A band held by BAND bit 7 is counted as in step 3 and presets to its clamped code even where its line misses, and with band and trim both held there are no counts and the preset stays at code 32.

A single repeat of the lock samples drops lock and restarts at step 1. After three restarts the sequence stops with calibration failed set, until reset or a RATIO write, and the restart count is cleared only after lock has held for 4096 reference cycles. RATIO resets to 16, and a write before lock restarts step 1 at once without counting as a restart. A RATIO write while locked keeps the band when the new target's predicted lock voltage lies in the middle half of the window, the same middle half over which the ring bench holds the tuning curve flat, and then recomputes the trim from the stored difference with no preset, so the loop follows the step in frequency. Otherwise the sequence recalibrates.

Band and trim are held while lock holds. A temperature change after calibration moves the lock voltage inside the held band. A change across most of the −40 to 125 °C range can carry it outside the control window, where the loop is narrower than the figures of section 6 give, and at the slow and fast corners past the band's reach, so that lock is lost and the sequence restarts, with no valid clock until it relocks.

The divider's phase at release is not set, so the first comparison after release can see up to a reference period of error, and the pump moves the filter away from the preset for a few cycles before the loop settles (failure note "Pump kick at release moves vctrl far from the preset"). The model's cold start includes this.

The registers are listed in the table below. A value of RATIO outside 16 to 20 is refused, and the old ratio is kept.

| Register | Address | Bits | Access | Function |
|---|---|---|---|---|
| RATIO | 0 | 4:0 | rw | N, 16 to 20, reset 16 |
| BAND | 1 | 3:0, 7 | rw | Band from the search. Bit 7 holds a written band and skips the search. |
| TRIM | 2 | 3:0, 7 | rw | Trim from step 3. Bit 7 holds a written trim and skips the trim. |
| STATUS | 3 | 0 to 3 | r | Lock, calibrating, calibration failed, ratio refused |

The logic is ten SystemVerilog modules and one package. Its arithmetic is done one bit a cycle during the windows that calibration already spends. The trim is found over four cycles with one adder, from the product (2 × trim + 25) × d carried between cycles. The predicted code comes from a restoring division of 32 |e| by d, one quotient bit a cycle over six cycles, then halved with rounding and clamped. The scaling of step 3a forms its products and quotient on one residue kept below 25 × s². The old band's part takes 37 cycles during the new band's settling and count, and two passes over k follow the count. The counter is ten bits wide, since a 128-cycle window at the 1.5 GHz for which clk_tap is timed reads at most 768. Yosys (read_slang, generic synthesis) maps the logic with no latch and no warning, which a ctest case checks. The Icarus reset test counts the output bits that are unknown after reset. An Icarus testbench (tb/arith_tb.sv) checks the trim at every difference from 0 to 2047 at each ratio, the predicted code on both sides of every rounding threshold and over dense and random sets of e and d, and the scaling and its latency at 6,125 sets of counts, against the rules above. The logic bench runs it and then closes the loop around the C++ model of section 6 at tt with the characterisation in tests/cases/model_tt.char. Its cases include RATIO writes in lock that keep the band in the middle half and that must recalibrate with the target between the middle half's edge and a count point, on each side, and every cold start checks that the preset code equals the rule's code from the logic's own counts and that the trim is exact.

## 5. Oscillator

The ring covers the output range at every corner in 16 bands. The table below gives its figures, from the schematic.

<!-- results: ring -->
The table below gives figures of the ring bench from the clean-clone CI run of 2026-12-22 (bash .ci/run in a fresh clone with an empty HOME at commit 6259e5d, signoff 1.6c). A blank cell is a figure that the bench did not print at that corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Slowest band at the window bottom (GHz) | 2.3280 | 1.5080 | 3.4850 |
| Fastest band at the window top (GHz) | 8.9270 | 6.7110 | 11.5410 |
| Least band overlap (% of step) | 145.97 | 36.05 | 387.88 |
| Worst local slope against the secant (%) | 4.50 | 4.85 | 4.81 |
| Lower-half over upper-half mean slope | 1.098 | 1.134 | 1.089 |
| Secant slope of the 5.0 GHz band (GHz/V) | 2.8675 | 3.1014 | 3.0391 |
| Ring load on vctrl at mid window (fF) | 50.0 | 50.4 | 51.0 |
| Ring supply current (uA) | 3776.4 | 2664.5 | 5566.2 |
| Header current with its mirror 3 sigma weak (mA) | 20.229 | 15.901 | 25.881 |
| That current over the ring's supply current | 5.36 | 5.97 | 4.65 |
| vctrl for 5.0 GHz in that band (V) | 0.3657 | 0.3139 | 0.3389 |
| Worst I/Q spacing error over the mismatch seeds (deg) | 1.9069 | 1.9026 | 1.5514 |
| Seed of the worst spacing error | 4 | 4 | 4 |
| I/Q spacing error without mismatch (deg) | 0.3074 | 0.5087 | 0.1600 |
| Seeds that did not start from the latched state | 0 | 0 | 0 |
<!-- end -->

The ring bench measures each point over three periods after two, with a maximum step of 1/58 of the band's mid-window period and at most 3 ps (2.5 ps at ff). Its decks leave out the top's wire loads on the ring nodes and use xmu=0.4, so they read the ring a little fast against the ring inside the loop (the failure note "Transistor loop settles slower than its behavioural fit" gives 1.9% at tt). The loop bench therefore fits its own ring from decks with the top's loads and the loop's options.

The I/Q outputs take their rising edges from alternate ring nodes (clk_i from p0, clk_q from p2, clk_ib from n0, clk_qb from n2) through two inverters of outbuf. Their spacing is judged with mismatch and without trim. The ring bench draws a threshold offset for every device of vco, outbuf, bias, divbuf and div23 from a normal of σ = 15 mV over the root of its fin count, one netlist for each of seeds 1 to 30, and releases the ring from the latched state at the 5.0 GHz band and the vctrl that the quadratic through that band's three map points gives for 5.0 GHz. Each quadrant spacing is averaged over five cycles from 0.6 ns, and the figure is the worst error from 90 deg over the four quadrants and every seed. The kit's DELVTRAND lowers |Vt| by its own value in NMOS and PMOS alike, and the model does not scale it by the fin count. A value of 30 mV moved the threshold of single devices of one and four fins by 30.0 mV at tt, in a check made before commit 8fa4c4c whose deck was not committed.

The ring and outbuf are sized for this spread rather than for power. Every ring inverter, bank capacitor and switch, varactor and the follower, and every first-stage inverter and clock driver of outbuf, has four times the fins or capacitance of the first design, which halves each draw's σ while every load keeps its ratio to its drive. The ring draws 2.6 to 5.4 mA at 5.0 GHz over the corners. Its PMOS header takes its gate from pbias, and is sized so that with the bias pair's mirror 3 σ weak (8 mV, from 32 fins) it still carries at least twice the ring's current at every corner and crossing, so it never sets the ring's frequency. The ring bench gives this margin as a figure of its own (table above), from an operating point of the bias cell and the header's line alone.

The switch node of every open bank capacitor is held toward vdd through 100 kΩ, so that it cannot ride the ring's swing below ground and turn its switch on backwards. It reaches its running level within about 15 ns of a start or a band change, and the ring's frequency then holds through the loop runs. With 1 MΩ it took about 100 ns, and the ring crept by 5 MHz through run 2 of the loop bench (failure note "Loop correction at ss against a drifting transistor ring"). A closed switch draws 6.6 to 7.4 µA through its resistor.

The table below gives the I/Q figures from the schematic, in the ring bench's mismatch run (signoff sim of the ring bench, seeds 1 to 30, RING_JOBS=3, at commit cb75a32). The nominal figure comes from the bench's load run in the same band at mid window, without mismatch.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band and vctrl for 5.0 GHz | 4, 0.3699 V | 1, 0.3199 V | 9, 0.3418 V |
| Worst quadrant error, 30 seeds (deg) | 2.00 | 1.81 | 1.61 |
| Seed and quadrant of the worst | 4, q to ib | 4, q to ib | 4, q to ib |
| Rms of the 120 quadrant errors (deg) | 0.56 | 0.50 | 0.43 |
| Frequency over the seeds (GHz) | 4.995 to 5.024 | 4.986 to 5.014 | 4.998 to 5.029 |
| Nominal quadrant error, no mismatch (deg) | 0.14 | 0.28 | 0.10 |
| Seeded latched starts that did not oscillate | 0 | 0 | 0 |
| Analysis time of the mismatch part, summed from its logs (s) | 68 | 58 | 70 |

The row is met at every corner with at least 1.0 deg to spare. Seed 4 is the worst everywhere, in the q to ib quadrant, as it was at the first size, where the same seeds gave 3.75, 4.08 and 3.39 deg and a fit of the quadrant errors on each device group's draws put most of the spread on the first-stage NMOS of outbuf and the driver PMOS. The failure note "I/Q spacing misses 3 deg at ss on the first-stage buffers" gives that analysis, the twelve outbuf versions tried at the first size and the figures of the ring bench before and after the scaling. The I/Q run lasts long enough for five cycles at 4.0 GHz after its 0.6 ns settle, so a seed that runs slow is measured rather than counted as not started.

The other start cases (latched in band 0 at the window top and in band 15 at the bottom, and the two supply ramps) are run on the same 30 seeds only by `make ring-starts`, since they cost far more than CI can pay. The table below gives those runs, each with the 30 latched starts at the 5.0 GHz point, from the schematic.

| Corner | Run | Seeded starts | Did not oscillate | Bench CPU time (s) |
|---|---|---|---|---|
| tt | `make ring-starts CORNER=tt` at commit 2f08604 (3 points at a time) | 150 | 0 | 2,516 |
| ss | signoff sim of the ring bench with RING_MISMATCH_STARTS=1 at commit 8fa4c4c | 150 | 0 | 3,035 (analysis time) |
| ff | `make ring-starts CORNER=ff` at commit 2f08604 (3 points at a time) | 150 | 0 | 2,969 |
| ss | `make ring-starts CORNER=ss JOBS=4` at commit 0dccac9, in a fresh clone on a machine with no other run | 150 | 0 | 619.1 |
| ss | `make ring-starts CORNER=ss JOBS=2` at commit 78d839a, after the scaling, in a fresh clone on the machine shared with three wire-load runs | 150 | 0 | 616.2 |

Every run in this table but the last was made on the ring and outbuf at their first size, before the scaling above. The last gave 454 s of analysis in its seeded starts and ended with status 0. The ss run at commit 8fa4c4c predates the change of cpu_s to process CPU time, so its cost is the summed analysis time of its logs. The run at commit 0dccac9 starts each held state from a nodeset and solves the supply-ramp starts from supplies at 0 V, stopped at their sixth edge (section 9), and it exits with status 1 because iq_spacing is missed. At ss the seeded starts alone took 200 s (5.0 GHz point), 375 s (band 0 latched), 650 s (band 15 latched), 412 s (band 0 ramp) and 668 s (band 15 ramp) of analysis.

## 6. Loop model

The model is an event-driven C++17 simulation of the loop around the Verilated logic (the bobriq-model part of the model's README, sections 7 to 11). Between events it advances the three-node filter and the ring phase exactly, with the ring linearised at the start of each interval, and the ring's gain is the local slope of f(vctrl) at the operating point. Its parameters come from the model bench's block simulations at each corner: f(vctrl) of every band that the logic can enter at five control voltages, from the loop's own ring deck with the top's wire loads and the loop runs' 4 ps step, the ring's load on vctrl, the pump's currents for every trim against vctrl, the PFD and pump transfer around zero phase at each target's lock trim and vctrl with the filter and the ring's header on the pump (its offset as a charge, its slope as the gain), the preset's transient on each filter node, the divider's delays and the filter's values. The loop gain of the bandwidth, margin and jitter figures is the transfer's slope at the lock's trim and vctrl, which is below the pump current by the charge that the PFD's edges lose. The sweep takes every such band held by BAND bit 7 at every ratio, and every pair of ratios through a cold start and a RATIO write while locked, with the trim that the logic picks. The table below gives its figures at each corner.

<!-- results: model -->
The table below gives figures of the model bench from the clean-clone CI run of 2026-12-22 (bash .ci/run in a fresh clone with an empty HOME at commit 6259e5d, signoff 1.6c). A blank cell is a figure that the bench did not print at that corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Least open-loop bandwidth (MHz) | 6.09392 | 7.28941 | 6.68843 |
| Greatest open-loop bandwidth (MHz) | 7.6246 | 8.13841 | 7.71816 |
| Least phase margin (deg) | 59.942 | 57.059 | 57.5293 |
| Least closed-loop -3 dB bandwidth (MHz) | 9.7402 | 12.8776 | 10.8816 |
| Greatest closed-loop -3 dB bandwidth (MHz) | 13.2626 | 14.9781 | 13.0254 |
| Greatest closed-loop peaking (dB) | 1.46487 | 0.99692 | 2.0349 |
| Cold start, worse of the plain and band-moved starts (us) | 2.88 | 2.904 | 2.916 |
| Cold start, plain, worst ratio (us) | 2.616 | 2.628 | 2.616 |
| Cold start with the band moved in step 3 (us) | 2.88 | 2.904 | 2.916 |
| Band-moved starts found by the scan | 3 | 5 | 2 |
| PFD reset pulse (ps) | 41.05 | 52.52 | 34.93 |
| PFD and pump dead zone (ps) | 0.000 | 0.000 | 0.000 |
| Divider delay (ps) | 43.44 | 64.61 | 31.31 |
<!-- end -->

The bandwidth and phase margin above hold for a calibration made at the present temperature (section 4).

The plot below follows the model's band, trim, vctrl and lock flag from reset release at N = 20, with RATIO written on the 50th reference cycle and the control window dashed. It was drawn by `make datasheet` (its `make coldstart CORNER=tt N=20` step) with the model on the tt characterisation of the clean-clone CI run at commit 19debad, and the model gave a cold start of 2.616 µs at N = 20. The counts at 0.25 and 0.75 of vdd, the 12 cycles at the predicted code and the kick of the first comparison after release (section 4) are seen in vctrl.

![Cold start at tt, N = 20, model](plots/coldstart_tt.png)

The agree bench checks the model against transistors on two steps from lock at N = 18. It is the model bench's script run as `bash benches/model.sh agree`, and it characterises the preset band and the band beside it alone. The preset band is the band nearer 4.625 GHz at mid vctrl, or else the other band characterised, whichever first meets the logic's rules from its frequencies at 0.25 and 0.75 of vdd (`bobriq-measure codes`): 4.5 GHz inside the window, and 4.75 GHz in its middle half, where a RATIO write keeps the band. The transistor side is run 1 of the loop bench (section 7): the transistor refbuf, PFD, pump, filter and bias around the ring and divider fitted on the preset band from the loop's own ring deck (benches/ring/point.sp), calibrated by a 9 ns run of the whole loop. The model takes that band's points from the same fit, shifted as the fit was, with their loads on vctrl and the calibration's divider delay, and the PFD and pump transfer measured at its own trims and the fitted lock voltages at N = 18 and 19 (benches/model/pfd.sp), in place of the bench's other transfer lines. Both sides then lock at one vctrl.

Every run starts from one state: the fitted lock voltage, the model's trim and the first DIV edge where the model settled. Each side runs an unstepped twin and each step from that start, and a step's response is its run less its twin, cycle by cycle, so that neither side's creep toward its own static phase error counts as response. The phase step delays every REF edge from the twelfth on by 20 ps and is followed for 60 cycles. The ratio step writes RATIO = 19 on the same cycle and is followed for 110 cycles; the logic keeps the band and moves the trim some cycles later, and the fitted loop takes N = 19 and the new trim on the cycles on which the model's logic changed them. The figures are defined in the following table. Every error is DIV − REF at the PFD inputs, one value a reference cycle.

| Figure | Definition |
|---|---|
| Peak | Largest distance of the response from its value on the first edge of the step |
| Final value | 0 for the phase step; for the ratio step, the settled error of a run at N = 19 from the same state less the twin's settled error |
| Settling time | Time from the first edge of the step to the last entry of the response into the band of 10 % of the peak about the final value, interpolated within the cycle |
| Agreement | \|model − transistors\| / transistors, of the peak and of the settling time, at most 20 % |
| Static phase | Settled error of each side's twin, and their difference (own row agree_static_phase, at most 5 ps) |
| Correction | The whole transistor loop's 20 ps phase step from the same start, on its fourth edge and 12 edges long, less its unstepped twin, against the fitted loop's less its own, cycle by cycle from each side's step for nine cycles (own row loop_correction, at most 20 % of the fitted peak) |

The fitted side's figures are from the schematic with the fitted ring, the whole loop's from the schematic, and the others from the model. The agreement figures are rows of the specification and stand in section 8, and the bench's cost in section 9.

<!-- results: agree -->
The table below gives figures of the agree bench from the clean-clone CI run of 2026-12-22 (bash .ci/run in a fresh clone with an empty HOME at commit 6259e5d, signoff 1.6c). A blank cell is a figure that the bench did not print at that corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset band | 4 | 1 | 11 |
| Trim before the RATIO write | 2 | 2 | 4 |
| Trim after the RATIO write | 3 | 3 | 5 |
| Lock vctrl, model (V) | 0.210036 | 0.175181 | 0.337469 |
| Lock vctrl, fitted loop (V) | 0.209645 | 0.175106 | 0.337525 |
| Phase step peak, model (ps) | 22.7687 | 22.2861 | 23.5196 |
| Phase step peak, fitted loop (ps) | 22.8304 | 22.3022 | 23.4855 |
| Phase step settling, model (ns) | 112.9028 | 72.7538 | 114.5313 |
| Phase step settling, fitted loop (ns) | 116.4299 | 83.3773 | 114.1309 |
| Ratio step peak, model (ps) | 942.2801 | 972.2830 | 833.8401 |
| Ratio step peak, fitted loop (ps) | 987.1697 | 1032.4176 | 842.1910 |
| Ratio step settling, model (ns) | 270.2604 | 378.0706 | 176.9780 |
| Ratio step settling, fitted loop (ns) | 273.5607 | 379.1691 | 180.1654 |
| Static phase error of the unstepped twin, model (ps) | -6.325 | -11.658 | -4.175 |
| Static phase error of the unstepped twin, fitted loop (ps) | -9.443 | -12.182 | -7.116 |
| Their difference (ps) | 3.118 | 0.524 | 2.941 |
| Whole transistor loop's step correction against the fitted loop's (%) | 5.42 | 7.96 | 7.86 |
| Cycle after the step of the largest difference | 5 | 8 | 8 |
| Miscounted divider periods in the tie | 0 | 0 | 0 |
<!-- end -->

The tie's corrections at tt, drawn by doc/plots/make_plots.py from the agree bench of the run of section 15, are below, each less its own twin and counted from its own step.

![Correction of a 20 ps reference step at tt, N = 18](plots/step_tt.png)

`make step CORNER=C N=18 FULL=1 JOBS=3` adds the whole transistor loop through both steps from the tie's start, less a whole unstepped twin of 121 cycles (benches/agree_steps.sh with AGREE_FULL=1). The ratio bits, and the trim bits where the model's logic moved the trim, change 100 ps after the start of the reference edge on which the model's logic changed them, as the logic's output flop would (the failure note "Whole ratio step stops on a timestep at the REF fall" gives why not earlier). The whole loop's own final value after the ratio step is not reached in 110 cycles (9.6 ps left at tt against a band of 99 ps), and no whole run at N = 19 is made, so its ratio response is taken against the fitted loop's final value. The table below gives the three sides from those runs at commit 6aaa227, the fitted and whole loops from the schematic and the model from its characterisation; the static phase is each side's unstepped twin settled. Each run took about 4,800 to 5,000 CPU-s a corner (cpu_s 4,983.7 at tt, 4,771.5 at ss and 4,804.0 at ff), with three simulations at a time. The tie's correction printed by those runs was taken without twins and is superseded by the fix of the failure note "Tie at ss without twins".

| Corner | Side | Phase peak (ps) | Phase settling (ns) | Ratio peak (ps) | Ratio settling (ns) | Static phase (ps) |
|---|---|---|---|---|---|---|
| tt | model | 22.77 | 112.9 | 942.3 | 270.3 | -6.33 |
| tt | fitted loop | 22.83 | 116.4 | 987.2 | 273.6 | -9.44 |
| tt | whole loop | 23.60 | 134.9 | 988.1 | 267.8 | -7.78 |
| ss | model | 22.29 | 72.8 | 972.3 | 378.1 | -11.66 |
| ss | fitted loop | 22.30 | 83.4 | 1032.4 | 379.2 | -12.18 |
| ss | whole loop | 22.38 | 136.1 | 1037.3 | 377.9 | -13.52 |
| ff | model | 23.52 | 114.5 | 833.8 | 177.0 | -4.18 |
| ff | fitted loop | 23.49 | 114.1 | 842.2 | 180.2 | -7.12 |
| ff | whole loop | 24.26 | 182.5 | 861.9 | 176.4 | -4.47 |

The peaks and the ratio step agree on all three sides within 7 %. After the phase step the whole loop overshoots by about 1 ps more than the fitted loop (3.6 against 2.7 ps at tt), so it leaves the band of 10 % of the peak later, and its phase settling is 16 % longer than the fitted loop's at tt, 63 % at ss and 60 % at ff. The agree rows hold the model to the fitted loop. Against the whole transistor loop, with agreement taken as defined above, the model's phase settling is 16.3 % apart at tt, 46.5 % at ss and 37.3 % at ff, so agree_phase_settle is missed against the transistors at ss and ff. The cause is not found, and the row stands open in section 16 and signoff/pending.

![Phase step at tt, N = 18](plots/step_phase_tt.png)

![Ratio step at tt, N = 18 to 19](plots/step_ratio_tt.png)

The step plots above are from the make step FULL=1 run at tt at commit 6aaa227 (doc/plots/step_plot.py).

## 7. Loop runs on transistors

The whole transistor loop costs too much CPU time to settle at every corner in CI, so the loop bench takes two runs in its place. Run 1 settles from the state that the logic leaves after its calibration, with the transistor refbuf, PFD, pump, filter and bias around a ring and divider that give only the divided edge. The band comes from the calibration's search, and the trim and preset code from the logic's rules (section 4) applied to the fitted ring's frequencies at 0.25 and 0.75 of vdd. The filter starts at the 0.75·vdd count's code, the predicted code is driven onto the preset for 12 reference cycles as the logic's output flops would drive it, and the preset is released and the pump turned on 100 ps after a reference edge. The fitted divider holds its phase until the release, so that its first edge after it comes 200 ps ahead of the reference. The run then goes on, limited to 400 cycles, until the means of its last three ten-cycle blocks of edge error lie within 0.5 ps of each other in turn, and the lock figure is the peak-to-peak error over its last ten cycles there. One pair of blocks alone met that rule at ff on either side of the error's swing through its mean, with 2 ps peak to peak left. The fitted ring is a quartic through five points of the band, run at the loop's 4 ps step with the top's wire loads, and loads vctrl with its measured capacitance. Every fitted run takes a maximum step of 16 ps. A pacing node in the fitted divider, driven from the same integrated phase as the DIV edge, holds the step short across each DIV edge, which a behavioural source would otherwise cross in full steps. The settling run adds chgtol=1e-16, and the agree bench's step runs chgtol=1e-16 and trtol=1. At chgtol=1e-15 a step run read the correction at ss 0.6 points above the same deck run at 2 ps, and at 1e-16 within 0.1 points (the failure note "Fitted loop stops with a maximum step above 4 ps"). A 9 ns run of the whole loop with the pump off calibrates the fit and gives the divider delay. Run 2 is 37 reference cycles of the whole transistor loop with vctrl started at the fitted lock voltage. A short pre-run with the pump off gives the transistor divider's first edge and the lead of clk_ref over the reference source (23.0 ps at tt), and run 2's first reference edge comes that lead before the divider's edge, so that DIV − REF starts near zero: put on the divider's edge, it started at −23 ps and took about 15 cycles to reach its static phase. Four cycles of pre-roll follow, and the last 32 cycles give the static phase error, the spur (with a Hann window, so that a carrier still drifting between bins does not leak into the sideband bins) and the power, and every divider period of the run is counted. The step that run 2 once took, and its comparison with run 1, moved to the agree bench at N = 18 (section 6). The table below gives the loop bench's figures, from the schematic.

<!-- results: loop -->
The table below gives figures of the loop bench from the clean-clone CI run of 2026-12-22 (bash .ci/run in a fresh clone with an empty HOME at commit 6259e5d, signoff 1.6c). A blank cell is a figure that the bench did not print at that corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band | 4 | 1 | 9 |
| Count at 0.25 of vdd, 128 cycles | 281 | 286 | 286 |
| Count at 0.75 of vdd, 128 cycles | 345 | 350 | 358 |
| Trim | 4 | 4 | 2 |
| Preset code, 64ths of vdd | 36 | 33 | 31 |
| Local ring slope at lock (GHz/V) | 2.834 | 3.063 | 3.024 |
| Lock vctrl of the fitted ring (V) | 0.383663 | 0.334149 | 0.352400 |
| Run 1: edge error peak to peak, last ten cycles (ps) | 0.013 | 0.333 | 0.000 |
| Run 1: cycle at which three ten-cycle means agree within 0.5 ps | 132 | 160 | 93 |
| Run 1: reference cycles run | 132 | 160 | 93 |
| Run 2: static phase error, 32 cycles after the pre-roll (ps) | 4.586 | 6.482 | 7.532 |
| Run 2: reference spur, 32 Hann-windowed cycles (dBc) | -79.894 | -72.411 | -74.042 |
| Run 2: supply power of the analog blocks, 32 cycles (mW) | 3.14528 | 2.19251 | 4.66435 |
| Run 2: miscounted divider periods | 0 | 0 | 0 |
| Run 2: divider periods checked | 36 | 36 | 36 |
<!-- end -->

The operating points keep gmin stepping. In the loop bench runs at commit e847617 (`signoff sim signoff/bobriq.toml loop --corner tt`, and the same at ff, each with an output folder of its own), it failed at tt in run 2 and in both fitted runs, which then converged by source stepping with 27 s and about 6 s of analysis before the transient. At ff it converged in run 2, the calibration, the pre-run and the settling run, and failed only in the fitted step run. Earlier runs at ss show the same mix, so no deck fails it at every corner, and skipping it (`noopiter gminsteps=0`) would change the path to the operating point where it now converges. The figures of both runs are those of the table above to the digit, at 1437.9 CPU-s at tt and 1478.0 CPU-s at ff.

The transistor loop first settled about twice as slowly as its behavioural fit. The cause was a start-frequency error at the preset vctrl (the failure note "Transistor loop settles slower than its behavioural fit"), which the fit now carries.

The whole transistor loop from 200 ps of phase error over 500 ns is a make target (`make loop CORNER=... N=20 FULL=1`, about an hour of CPU a corner). Its runs are recorded in the table below.

<!-- results: full -->
The table below gives each whole-transistor loop run from 200 ps of phase error, one at each corner, with the run that made it. Every figure is from the schematic.

| Corner | Run | Edge error pp, last ten cycles (ps) | Static phase (ps) | Run 1 from the same start (ps pp) |
|---|---|---|---|---|
| tt | make loop CORNER=tt N=20 FULL=1 at commit 4ddd9fd | 0.456 | 22.008 | 3.723 |
| ss | make loop CORNER=ss N=20 FULL=1 at commit 4ddd9fd | 14.818 | 48.095 |  |
| ff | make loop CORNER=ff N=20 FULL=1 at commit 7d5a402 | 0.584 | 27.209 | 0.119 |
<!-- end -->

The tt and ss runs came from the loop bench before run 1 was lengthened to 130 cycles, so their run 1 ran 100 cycles. At ss that bench stopped on the record fault of the failure note "Run 2 lock measure failed at ss" after the whole run had finished, so the figures of its whole run were measured from its waveform by doc/results.py and it gave no run 1 figure. The whole loop at ss starts about 320 MHz slow at the preset vctrl on band 1 and is still settling at 500 ns, as run 1 is at 130 cycles. All three runs predate the scaling of the ring and outbuf (section 5), the CTAT bias, the pump of base 13, the preset DAC and the ring's 100 kΩ switch-node holds, and have not been repeated on them. `make loop FULL=1` still starts its whole-transistor run from mid window with the old run's phase error, not from the logic's preset as run 1 now does.

## 8. Results

<!-- results: rows -->
The table below gives every row of the specification from the clean-clone CI run of 2026-12-22 (bash .ci/run in a fresh clone with an empty HOME at commit 6259e5d, signoff 1.6c). The analog rows are from the schematic (no analog block is drawn), the flow rows and logic_power from the logic's routed layout, the logic rows from the logic's testbenches, and the jitter rows are estimates from simulated sensitivities and device noise. A blank cell is a corner that the run could not measure or a row with no bench yet, for the reason in signoff/pending, and n/a a corner at which the row is not taken. A figure of a row with a failed corner is read from its bench log. The margin is the least distance to the limit over the measured corners, in the row's unit, and negative for a miss.

| Row | Limit | tt | ss | ff | Margin | Status |
|---|---|---|---|---|---|---|
| range_low | ≤ 4.0 GHz | 2.328 | 1.508 | 3.485 | 0.515 | pass |
| range_high | ≥ 5.0 GHz | 8.927 | 6.711 | 11.54 | 1.711 | pass |
| band_overlap | ≥ 25 % | 146 | 36.05 | 387.9 | 11.05 | pass |
| iq_spacing | ≤ 3.0 deg | 1.907 | 1.903 | 1.551 | 1.093 | pass |
| divider_margin | ≥ 1.0 | 2 | 1.611 | 3.221 | 0.6105 | pass |
| lock_tt | ≤ 2.0 ps | 0.013 | n/a | n/a | 1.987 | pass |
| lock | ≤ 2.0 ps | 0.013 | 0.333 | 0 | 1.667 | pass |
| static_phase | ≤ 60 ps | 4.586 | 6.482 | 7.532 | 52.47 | pass |
| ref_spur | ≤ -35 dBc | -79.89 | -72.41 | -74.04 | 37.41 | pass |
| power | ≤ 20 mW | 3.145 | n/a | n/a | 16.85 | pass |
| power_stretch | ≤ 14 mW | 3.145 | n/a | n/a | 10.85 | stretch, printed only |
| jitter | ≤ 4.0 ps | 1.197 | 1.622 | 0.9509 | 2.378 | pass |
| jitter_stretch | ≤ 3.0 ps | 1.197 | 1.622 | 0.9509 | 1.378 | stretch, printed only |
| bandwidth_low | ≥ 5 MHz | 6.094 | 7.289 | 6.688 | 1.094 | pass |
| bandwidth_high | ≤ 12 MHz | 7.625 | 8.138 | 7.718 | 3.862 | pass |
| phase_margin | ≥ 50 deg | 59.94 | 57.06 | 57.53 | 7.059 | pass |
| cold_start | ≤ 3.0 us | 2.88 | 2.904 | 2.916 | 0.084 | pass |
| agree_phase_peak | ≤ 20 % | 0.27 | 0.07 | 0.15 | 19.73 | pass |
| agree_phase_settle | ≤ 20 % | 3.03 | 12.74 | 0.35 | 7.26 | pass |
| agree_ratio_peak | ≤ 20 % | 4.55 | 5.82 | 0.99 | 14.18 | pass |
| agree_ratio_settle | ≤ 20 % | 1.21 | 0.29 | 1.77 | 18.23 | pass |
| logic_bench | ≤ 0 | 0 | n/a | n/a | 0 | pass |
| logic_cases | ≥ 7 | 34 | n/a | n/a | 27 | pass |
| logic_reset | ≤ 0 | 0 | n/a | n/a | 0 | pass |
| flow_route | ≤ 0 | 0 | n/a | n/a | 0 | pass |
| flow_setup | ≥ 0 ns | 0.0583 | n/a | n/a | 0.0583 | pass |
| flow_hold | ≥ 0 ns | 0.0277 | n/a | n/a | 0.0277 | pass |
| logic_power | ≤ 1000 uW | 1231 | n/a | n/a | -231.3 | stretch, printed only |
| ring_start | ≤ 0 | 0 | 0 | 0 | 0 | pass |
| ring_start_mismatch | ≤ 0 | 0 | 0 | 0 | 0 | pass |
| tuning_flatness | ≤ 10 % | 4.5 | 4.85 | 4.81 | 5.15 | pass |
| loop_count | ≤ 0 | 0 | 0 | 0 | 0 | pass |
| loop_correction | ≤ 20 % | 5.42 | 7.96 | 7.86 | 12.04 | pass |
| agree_static_phase | ≤ 5 ps | 3.118 | 0.524 | 2.941 | 1.882 | pass |
| bias_temperature | ≤ 6 % | 1.144 | 1.243 | 1.013 | 4.757 | pass |
| bias_corner | ≤ 10 % | 1.712 | 2.652 | 4.006 | 5.994 | pass |
| bias_start | ≤ 1 % | 0.0001822 | 7.396e-05 | 0.0001401 | 0.9998 | pass |
| pump_trim_step | ≤ 8 % | 7.672 | 7.526 | 7.68 | 0.3197 | pass |
| preset_error | ≤ 15 mV | 6.335 | 6.526 | 7.484 | 7.516 | pass |
| preset_count | ≤ 3 mV | 0.0006205 | 0.06565 | 0.0003133 | 2.934 | pass |
| preset_leak | ≤ 15 nA | 2.463 | 4.342 | 4.109 | 10.66 | pass |
| loop_settled | ≥ 1 | 1 | 1 | 1 | 0 | pass |
<!-- end -->

The agree_phase_settle row holds the model to the fitted loop, and against the whole transistor loop it is missed at ss (46.5 %) and ff (37.3 %) (section 6). The bandwidth and phase-margin figures hold for a calibration made at the present temperature (section 4).

## 9. Bench cost

<!-- results: benches -->
The table below gives the CPU time of each bench at each corner from the clean-clone CI run of 2026-12-22 (bash .ci/run in a fresh clone with an empty HOME at commit 6259e5d, signoff 1.6c), the user and system time of every process that the bench ran and waited for.

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| ring | 236.0 | 216.2 | 270.9 |
| divider | 90.2 | 95.3 | 79.4 |
| pump | 3.7 | 3.4 | 4.7 |
| preset | 33.2 | 30.4 | 35.8 |
| loop | 594.4 | 593.8 | 623.0 |
| model | 402.8 | 433.0 | 635.3 |
| agree | 980.4 | 975.3 | 1156.0 |
| logic | 17.7 |  |  |
| flow | 801.6 |  |  |
| fault divider_bits_reversed (divider) | 28.7 | 32.7 | 25.1 |
| fault flow_slow_corner_libraries (flow) | 823.6 |  |  |
| fault lock_forgives_repeat (logic) | 18.5 |  |  |
| fault pump_unit_double (model) | 474.2 | 497.1 | 634.4 |
| total | 4505.0 | 2877.2 | 3464.6 |

The whole run sums to 10847 CPU-s, the faults included.
<!-- end -->

The whole sign-off run must stay under 12,000 CPU-s, faults included, so that CI finishes within two hours on a 2-core machine, and no bench may take over 25 CPU-minutes at one corner. Both hold in the run above. It sums to 10,847 CPU-s, of which the faults take 2,534, and its largest bench is the agree bench at ff at 1,156 CPU-s. The whole `bash .ci/run` took about 39 minutes of wall time on the 8-core machine with no other run. The clean-clone CI run at commit bf2f015, whose benches and circuits are those of commit 6259e5d, ended SIGNOFF PASS with every figure of the run above to the digit, but summed to 17,231 CPU-s, and the agree bench at ff took 1,590.7 CPU-s, so both limits were missed on that machine. The divider bench at tt, run alone on the same machine when it was idle afterwards (`signoff sim signoff/bobriq.toml divider --corner tt`), took 118.1 CPU-s against 90.2 in the run above, so that machine did the same work more slowly. The miss stands in signoff/pending. The clean-clone CI run at commit 0e4b9dd, whose benches differ only in the dead code that commit 6259e5d removed, gave every row's figure to the digit in 9,492 CPU-s, so the same work varies by about 14 % from run to run on this machine. Against the run at commit 19debad (6,268 CPU-s), the agree bench rose from 259 to 324 CPU-s a corner to 975 to 1,156, with its twins, its records of 60 and 110 cycles, its two PFD transfers and the whole loop's tie and twin, which moved to it from the loop bench; the model bench and its fault rose from 151 to 254 CPU-s a corner to 403 to 635, with the ring points of every band that the logic can enter and five PFD transfers; and the loop bench rose from 446 to 478 to 594 to 623, with run 2's 37 cycles in place of 20 and its fitted step run gone. The first clean-clone CI run at commit 6aaa227, while three make step FULL=1 runs loaded the machine for all of it, summed to about 11,450 CPU-s for the same kind of work. Each bench's cpu_s is the user and system time of every process that it ran, measured from /proc, and a deck bench's is its ngspice process's own.

The cost of the same work depends on the machine and its load, so the changes are compared by Newton iterations in their failure notes. The ring bench at tt at commit ac82891 took 334 to 374 CPU-s on this machine while other runs loaded it (a load average of 4 to 7), 206 CPU-s in the clean-clone CI run at commit 0c7b7e3 with about 11 % fewer iterations, and 675 CPU-s in the clean-clone CI run at commit f3769ae on the machine of that run, which took 15,818 CPU-s in all. Scaled from that run by each bench's cost before and after the changes below, the run at commit 0c7b7e3 would take about 12,700 CPU-s on that machine, an estimate, with the flow fault near 1,480 CPU-s, and the run above about 5 % more. On two cores that is still under two hours.

The changes since the run at commit f3769ae are the following.

| Bench | Change | Cost after, against before |
|---|---|---|
| ring | Each band's held operating point is solved once and starts the band's points as a nodeset, where Newton had fallen back to gmin stepping, and the supply-ramp starts stop at their sixth edge | 89, 69 and 87 % of the iterations at tt, ss and ff |
| model | Ring points from the same band nodesets, each held noise state solved once, source stepping for the divider and PFD operating points | 81, 80 and 86 % of the iterations |
| loop | Every fitted run at a 16 ps maximum step, paced short across each DIV edge (section 7) | 84 % of the CPU time at tt |
| agree | The same fitted step | 66 % of the CPU time at tt |
| flow | Global routing leaves its pin access to detailed routing, and the router's idle OpenMP threads sleep | about 80 % of the CPU time of the former run on one thread |

Every figure of the ring and model benches is unchanged, as are static_phase, the spur, the power and the count of the loop bench. lock_pp at tt moved from 0.891 to 0.904 ps, loop_correction at ff from 10.71 to 13.24 % (a 2 ps run of the same deck gives 11.99 %), agree_phase_peak at ss and ff by 0.9 and 1.2 points, and setup slack of the flow from 0.0667 to 0.0639 ns. The failure notes "Fitted loop stops with a maximum step above 4 ps", "CPU time of the logic's OpenROAD flow", "Ring, divider and model benches over their CPU share" and "Model bench over its CPU share after the stop measures" give the runs.

Two aims of the work were not reached. The logic maps to 3,490 cells against the 2,000 aimed at, and the fitted runs take about half of their former iterations a cycle (43 % in the settling run, 51 % in the step run and 53 % in the agree bench's run) rather than a third.

The tables of sections 5 to 10 are generated by doc/results.py from the output folder of a whole sign-off run. `make datasheet` runs it on build/signoff/bobriq and redraws the plots that come from that run.

## 10. Phase noise and jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise and random jitter in this section are estimates built from simulated sensitivities and device noise. The jitter of a noiseless run is never used as random jitter. The model bench takes every source at the lock point that the logic reaches at N = 20 in the model (band, trim and vctrl for 5.0 GHz), and folds each one through its own transfer of the linear loop at that point, with the ring's load on vctrl and the 2 ns sampling delay.

The ring's impulse sensitivity function (ISF) is formed for each node from the simulated waveform at the lock band and vctrl as Γ = f′/(f′² + f″²), normalised so that a sine gives an rms of 1/√2, and again from the phase shifts that 20 charge kicks of 0.5 fC on p0 give in one transient. Device noise comes from .noise at 17 states over the cycle, with each ring node held at its sampled voltage. Thermal and flicker noise are kept apart, and flicker is weighted by the ISF's dc term. The pump's output noise current is taken at the lock vctrl and trim with UP and DN both on, weighted by the reset overlap's share of the reference period, and with both off for the rest of the period. The filter's noise at vctrl is taken with the pump node open and is divided down by the ring's load. For refbuf, the PFD and the divider with divbuf, each stage on the path of the rising edge is held at mid-rail in turn, with the stages before it switched. Its noise current over its transition time, divided by its drive current, gives its edge jitter, and every edge is sampled once a reference period. The ring and filter reach the output through the high-pass 1/(1 + G), the pump through the filter's transimpedance and the ring's gain, and the edges through the closed-loop low-pass, referred to 5.0 GHz. The PFD counts twice, for its two flops. Supply noise and the reference source's own noise are not included.

The table below gives each source's part of the estimate, its sum and the ring's own figures. Every figure is an estimate from the model and the schematic's noise.

<!-- results: model_noise -->
The table below gives figures of the model bench's jitter estimate from the clean-clone CI run of 2026-12-22 (bash .ci/run in a fresh clone with an empty HOME at commit 6259e5d, signoff 1.6c). A blank cell is a figure that the bench did not print at that corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band at N = 20 | 4 | 1 | 9 |
| Trim at N = 20 | 4 | 4 | 2 |
| Lock vctrl (V) | 0.3835 | 0.3351 | 0.3530 |
| Pump current at lock (uA) | 97.012 | 79.221 | 110.086 |
| Measured PFD and pump gain at lock, the loop's (uA) | 90.823 | 79.177 | 101.582 |
| Ring slope at lock (GHz/V) | 2.8439 | 3.0583 | 3.0158 |
| Open-loop bandwidth at that lock point (MHz) | 7.357 | 8.011 | 7.226 |
| Ring part (ps) | 0.7899 | 1.0975 | 0.5934 |
| Pump part (ps) | 0.3667 | 0.4532 | 0.2757 |
| Filter part (ps) | 0.8164 | 1.0938 | 0.6876 |
| Reference buffer part (ps) | 0.0152 | 0.0259 | 0.0100 |
| PFD part (ps) | 0.0585 | 0.0972 | 0.0397 |
| Divider part (ps) | 0.0680 | 0.1242 | 0.0403 |
| Random jitter estimate, 10 kHz to 125 MHz (ps) | 1.1971 | 1.6223 | 0.9509 |
| Phase noise at 1 MHz in lock (dBc/Hz) | -105.87 | -103.00 | -109.69 |
| Ring phase noise at 1 MHz (dBc/Hz) | -87.56 | -85.42 | -89.15 |
| Ring figure of merit (dB) | -157.35 | -157.01 | -157.08 |
| ISF rms from the waveform | 0.1248 | 0.1235 | 0.1309 |
| ISF rms from the charge kicks | 0.1592 | 0.1484 | 0.1661 |
| ISF dc term from the waveform | 0.0127 | 0.0183 | 0.0182 |
| Ring phase noise at 1 MHz from the waveform (dBc/Hz) | -88.67 | -86.43 | -90.41 |
| Ring phase noise at 1 MHz from the kicks (dBc/Hz) | -88.61 | -86.96 | -90.23 |
| Thermal term, kicks over waveform | 0.848 | 0.771 | 0.862 |
| Flicker term, kicks over waveform | 1.221 | 1.139 | 1.181 |
| Share of the thermal term taken from the kicks | 0.410 | 0.309 | 0.336 |
| Share of the flicker term taken from the kicks | 0.553 | 0.459 | 0.495 |
| Flicker corner (MHz) | 0.944 | 0.535 | 1.539 |
| Ring power (mW) | 2.6647 | 1.7668 | 4.0889 |
<!-- end -->

The two ISFs do not agree. The waveform's treats each node as if it swung alone and reads the ring's own devices low, while kicks on one node read the path from the bias cell and header through vr low (failure note "Ring ISF from the waveform and from charge kicks 28% apart"). The ring's phase noise is therefore formed both ways, device by device, and each device's thermal and flicker part is taken from the kicks where it exceeds the waveform's by more than 10%, and from the waveform otherwise. The table gives the sum of each estimate, their ratio for each term and the share of the taken term that came from the kicks. The ring and the filter give about equal parts of the jitter at every corner, and ss is the worst corner. The pump's flicker noise sets the phase noise below about 100 kHz. The plots below give the phase noise by source at tt and ff from the run named in the table (doc/plots/noise_plots.py, from each corner's noise/pn_by_source.txt). In the model bench runs of 2026-12-21 outside the whole sign-off run (signoff sim of the model bench at commit 6e31d07 for tt, 77e3e16 for ss and ab3b44c for ff), the noise decks took 151 s of analysis at tt, 118 s at ss and 162 s at ff on top of the rest of the bench, and the ring's decks take most of it.

The ring and outbuf at four times their first size (section 5) moved the power and the jitter as the table below gives. The figures are from the clean-clone CI runs at commit 0c7b7e3 (before) and 105f552 (after). Power is the loop bench's supply power of the analog blocks in run 2, from the schematic, and the rest are estimates from the model bench. The jitter and the ring's phase noise before took the waveform's ISF alone, and after they take the larger of the two ISFs device by device, which at the first size had raised the jitter from 2.30 to 2.43 ps at tt.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Supply power of the analog blocks (mW) | 0.92 | 3.08 | 0.74 | 2.19 | 1.24 | 4.46 |
| Ring power (mW) | 0.60 | 2.61 | 0.42 | 1.73 | 0.91 | 3.95 |
| Ring phase noise at 1 MHz (dBc/Hz) | -80.52 | -87.18 | -80.20 | -85.78 | -79.89 | -88.25 |
| Ring figure of merit (dB) | -156.72 | -156.98 | -157.96 | -157.34 | -154.26 | -156.25 |
| Ring part of the jitter (ps) | 2.07 | 0.87 | 2.04 | 0.99 | 2.52 | 0.80 |
| Random jitter estimate (ps) | 2.30 | 1.27 | 2.31 | 1.52 | 2.65 | 1.16 |

The ring's phase noise improved by 5.6 to 8.4 dB for 4.2 to 4.4 times its power, so its figure of merit stayed within 2 dB, as a ring that is only made wider should. The jitter is now 1.3 ps at tt, near the 1.4 ps expected for the scaled ring, and the filter's part (0.86 ps at tt) is as large as the ring's. The analog blocks draw 3.1 mW at tt against the 3.3 mW expected, and with the logic's 0.59 mW the IP's total is 3.67 mW, within the 14 mW stretch limit.

![Phase noise by source at tt, estimate](plots/pn_tt.png)

![Phase noise by source at ff, estimate](plots/pn_ff.png)

## 11. Doubled wire loads

Nothing analog is drawn, so every local net carries an estimated wire load (cwire, 0.15 fF at every corner). To show how much of each row's margin a layout could take, `make wireload CORNER=C` runs every corner bench again with cwire doubled to 0.3 fF (`signoff sim signoff/bobriq.toml BENCH --corner C --at cwire=0.3e-15`) and tables each row's figure and its distance to the limit at both loads. The nominal figures come from a whole sign-off run on the same circuits and benches. A row that misses its limit only with doubled wire is listed in signoff/pending as the project's own item. With the CTAT bias, the pump of base 13, the preset DAC and the ring's 100 kΩ switch-node holds, no row does, at any corner. loop_correction, which rose from 7.52 to 22.17 % at tt with doubled wire on the earlier design, gives 4.90 %, which points at the ring's slowly settling switch nodes (section 5), since they carry the wire. Lock at ss, which rose to 3.18 ps, gives 0.339 ps, since run 1 now starts from the logic's preset at the predicted lock voltage, and the agree bench at ss, which stopped without a figure because its one band could not hold both steps, meets its four rows on band 1, which it now picks by the logic's rule. agree_phase_settle is missed at tt and ff at both loads. The divider margin at ss falls from 1.61 to 1.24 and is met. The pump and preset benches give the same figures at both loads, since 0.15 fF is small against their nodes' capacitors.

The tables below predate the agree bench's twins and tie and run 2's 32-cycle window, so their agree, loop_correction, static_phase and ref_spur rows are those of the former benches. On the present agree bench at ff with doubled wire (`signoff sim signoff/bobriq.toml agree --corner ff --at cwire=0.3e-15` at commit 2cd4e3b, schematic and model, the tie without twins), the six agree rows were met: phase peak 0.11 %, phase settling 0.50 %, ratio peak 0.73 %, ratio settling 1.67 %, loop_correction 5.79 % and static phase 2.72 ps. The other corners and benches have not been run again with doubled wire.

<!-- wireload: tt -->
Rows at corner tt with cwire at 0.15 fF and at 0.3 fF. The source of a row is the schematic for a transistor bench, the loop model on the corner's characterisation from the schematic, or an estimate for the jitter, and an agree row compares the model with the fitted loop on the schematic. Margin is the distance to the limit, and its change is the doubled margin less the nominal, as a share of the limit (in the row's unit for a limit of 0), from `make wireload CORNER=tt JOBS=2` on the circuits and benches of commit 5899ccf for 0.3 fF and the clean-clone CI run at commit 19debad, whose circuits and benches are the same, for 0.15 fF.

| Row | Source | Limit | 0.15 fF | 0.3 fF | Margin 0.15 fF | Margin 0.3 fF | Change | Status at 0.3 fF |
|---|---|---|---|---|---|---|---|---|
| range_low | schematic | at most 4.0 | 2.328 | 2.326 | 1.672 | 1.674 | +0.0 % | met |
| range_high | schematic | at least 5.0 | 8.927 | 8.811 | 3.927 | 3.811 | -2.3 % | met |
| band_overlap | schematic | at least 25 | 146 | 149.2 | 121 | 124.2 | +12.8 % | met |
| iq_spacing | schematic | at most 3.0 | 1.907 | 1.888 | 1.093 | 1.112 | +0.6 % | met |
| divider_margin | schematic | at least 1.0 | 2 | 1.576 | 1 | 0.576 | -42.4 % | met |
| lock_tt | schematic | at most 2.0 | 0.029 | 0.322 | 1.971 | 1.678 | -14.7 % | met |
| lock | schematic | at most 2.0 | 0.029 | 0.322 | 1.971 | 1.678 | -14.7 % | met |
| static_phase | schematic | at most 60 | 11.84 | 11.31 | 48.16 | 48.69 | +0.9 % | met |
| ref_spur | schematic | at most -35 | -40.95 | -41.1 | 5.946 | 6.101 | +0.4 % | met |
| power | schematic | at most 20 | 3.145 | 3.161 | 16.86 | 16.84 | -0.1 % | met |
| power_stretch | schematic | at most 14 | 3.145 | 3.161 | 10.86 | 10.84 | -0.1 % | met (stretch) |
| jitter | estimate | at most 4.0 | 1.2 | 1.187 | 2.8 | 2.813 | +0.3 % | met |
| jitter_stretch | estimate | at most 3.0 | 1.2 | 1.187 | 1.8 | 1.813 | +0.4 % | met (stretch) |
| bandwidth_low | model | at least 5 | 6.577 | 6.777 | 1.577 | 1.777 | +4.0 % | met |
| bandwidth_high | model | at most 12 | 7.996 | 7.999 | 4.004 | 4.001 | -0.0 % | met |
| phase_margin | model | at least 50 | 59.68 | 59.76 | 9.684 | 9.759 | +0.2 % | met |
| cold_start | model | at most 3.0 | 2.904 | 2.92 | 0.096 | 0.08 | -0.5 % | met |
| agree_phase_peak | model and schematic | at most 20 | 6.25 | 6.41 | 13.75 | 13.59 | -0.8 % | met |
| agree_phase_settle | model and schematic | at most 20 | 59.09 | 57.14 | -39.09 | -37.14 | +9.8 % | missed |
| agree_ratio_peak | model and schematic | at most 20 | 4.43 | 5.45 | 15.57 | 14.55 | -5.1 % | met |
| agree_ratio_settle | model and schematic | at most 20 | 1.72 | 3.45 | 18.28 | 16.55 | -8.7 % | met |
| ring_start | schematic | at most 0 | 0 | 0 | 0 | 0 | +0 | met |
| ring_start_mismatch | schematic | at most 0 | 0 | 0 | 0 | 0 | +0 | met |
| tuning_flatness | schematic | at most 10 | 4.5 | 3.83 | 5.5 | 6.17 | +6.7 % | met |
| loop_count | schematic | at most 0 | 0 | 0 | 0 | 0 | +0 | met |
| loop_correction | schematic | at most 20 | 3.75 | 4.9 | 16.25 | 15.1 | -5.8 % | met |
| bias_temperature | schematic | at most 6 | 1.132 | 1.132 | 4.868 | 4.868 | +0.0 % | met |
| bias_corner | schematic | at most 10 | 1.729 | 1.729 | 8.271 | 8.271 | +0.0 % | met |
| bias_start | schematic | at most 1 | 0.0001821 | 0.0001821 | 0.9998 | 0.9998 | +0.0 % | met |
| pump_trim_step | schematic | at most 8 | 7.672 | 7.672 | 0.3278 | 0.3278 | +0.0 % | met |
| preset_error | schematic | at most 15 | 6.335 | 6.335 | 8.665 | 8.665 | +0.0 % | met |
| preset_count | schematic | at most 3 | 0.0006205 | 0.0006205 | 2.999 | 2.999 | +0.0 % | met |
| preset_leak | schematic | at most 15 | 2.463 | 2.463 | 12.54 | 12.54 | +0.0 % | met |
| loop_settled | schematic | at least 1 | 1 | 1 | 0 | 0 | +0.0 % | met |
<!-- end -->

<!-- wireload: ss -->
Rows at corner ss with cwire at 0.15 fF and at 0.3 fF. The source of a row is the schematic for a transistor bench, the loop model on the corner's characterisation from the schematic, or an estimate for the jitter, and an agree row compares the model with the fitted loop on the schematic. Margin is the distance to the limit, and its change is the doubled margin less the nominal, as a share of the limit (in the row's unit for a limit of 0), from `make wireload CORNER=ss JOBS=2` on the circuits and benches of commit 5899ccf for 0.3 fF and the clean-clone CI run at commit 19debad, whose circuits and benches are the same, for 0.15 fF.

| Row | Source | Limit | 0.15 fF | 0.3 fF | Margin 0.15 fF | Margin 0.3 fF | Change | Status at 0.3 fF |
|---|---|---|---|---|---|---|---|---|
| range_low | schematic | at most 4.0 | 1.508 | 1.507 | 2.492 | 2.493 | +0.0 % | met |
| range_high | schematic | at least 5.0 | 6.711 | 6.595 | 1.711 | 1.595 | -2.3 % | met |
| band_overlap | schematic | at least 25 | 36.05 | 37.65 | 11.05 | 12.65 | +6.4 % | met |
| iq_spacing | schematic | at most 3.0 | 1.903 | 1.939 | 1.097 | 1.061 | -1.2 % | met |
| divider_margin | schematic | at least 1.0 | 1.611 | 1.242 | 0.6105 | 0.2418 | -36.9 % | met |
| lock | schematic | at most 2.0 | 0.366 | 0.339 | 1.634 | 1.661 | +1.4 % | met |
| static_phase | schematic | at most 60 | 13.67 | 13.82 | 46.33 | 46.17 | -0.3 % | met |
| ref_spur | schematic | at most -35 | -40.66 | -39.5 | 5.658 | 4.502 | -3.3 % | met |
| jitter | estimate | at most 4.0 | 1.674 | 1.66 | 2.326 | 2.34 | +0.4 % | met |
| jitter_stretch | estimate | at most 3.0 | 1.674 | 1.66 | 1.326 | 1.34 | +0.5 % | met (stretch) |
| bandwidth_low | model | at least 5 | 6.811 | 6.658 | 1.811 | 1.658 | -3.1 % | met |
| bandwidth_high | model | at most 12 | 7.936 | 8.185 | 4.064 | 3.815 | -2.1 % | met |
| phase_margin | model | at least 50 | 57.73 | 57.48 | 7.726 | 7.479 | -0.5 % | met |
| cold_start | model | at most 3.0 | 2.92 | 2.916 | 0.08 | 0.084 | +0.1 % | met |
| agree_phase_peak | model and schematic | at most 20 | 4.68 | 5.52 | 15.32 | 14.48 | -4.2 % | met |
| agree_phase_settle | model and schematic | at most 20 | 10 | 0 | 10 | 20 | +50.0 % | met |
| agree_ratio_peak | model and schematic | at most 20 | 5.69 | 6.98 | 14.31 | 13.02 | -6.4 % | met |
| agree_ratio_settle | model and schematic | at most 20 | 1.64 | 0 | 18.36 | 20 | +8.2 % | met |
| ring_start | schematic | at most 0 | 0 | 0 | 0 | 0 | +0 | met |
| ring_start_mismatch | schematic | at most 0 | 0 | 0 | 0 | 0 | +0 | met |
| tuning_flatness | schematic | at most 10 | 4.85 | 5.3 | 5.15 | 4.7 | -4.5 % | met |
| loop_count | schematic | at most 0 | 0 | 0 | 0 | 0 | +0 | met |
| loop_correction | schematic | at most 20 | 5.25 | 7.93 | 14.75 | 12.07 | -13.4 % | met |
| bias_temperature | schematic | at most 6 | 1.227 | 1.227 | 4.773 | 4.773 | +0.0 % | met |
| bias_corner | schematic | at most 10 | 2.601 | 2.601 | 7.399 | 7.399 | +0.0 % | met |
| bias_start | schematic | at most 1 | 0.0002217 | 0.0002217 | 0.9998 | 0.9998 | +0.0 % | met |
| pump_trim_step | schematic | at most 8 | 7.526 | 7.526 | 0.474 | 0.474 | +0.0 % | met |
| preset_error | schematic | at most 15 | 6.526 | 6.526 | 8.474 | 8.474 | -0.0 % | met |
| preset_count | schematic | at most 3 | 0.06565 | 0.06575 | 2.934 | 2.934 | -0.0 % | met |
| preset_leak | schematic | at most 15 | 4.342 | 4.342 | 10.66 | 10.66 | +0.0 % | met |
| loop_settled | schematic | at least 1 | 1 | 1 | 0 | 0 | +0.0 % | met |
<!-- end -->

<!-- wireload: ff -->
Rows at corner ff with cwire at 0.15 fF and at 0.3 fF. The source of a row is the schematic for a transistor bench, the loop model on the corner's characterisation from the schematic, or an estimate for the jitter, and an agree row compares the model with the fitted loop on the schematic. Margin is the distance to the limit, and its change is the doubled margin less the nominal, as a share of the limit (in the row's unit for a limit of 0), from `make wireload CORNER=ff JOBS=2` on the circuits and benches of commit 5899ccf for 0.3 fF and the clean-clone CI run at commit 19debad, whose circuits and benches are the same, for 0.15 fF.

| Row | Source | Limit | 0.15 fF | 0.3 fF | Margin 0.15 fF | Margin 0.3 fF | Change | Status at 0.3 fF |
|---|---|---|---|---|---|---|---|---|
| range_low | schematic | at most 4.0 | 3.485 | 3.483 | 0.515 | 0.517 | +0.0 % | met |
| range_high | schematic | at least 5.0 | 11.54 | 11.44 | 6.541 | 6.435 | -2.1 % | met |
| band_overlap | schematic | at least 25 | 387.9 | 395.7 | 362.9 | 370.7 | +31.2 % | met |
| iq_spacing | schematic | at most 3.0 | 1.551 | 1.55 | 1.449 | 1.45 | +0.1 % | met |
| divider_margin | schematic | at least 1.0 | 3.221 | 2.651 | 2.221 | 1.651 | -57.0 % | met |
| lock | schematic | at most 2.0 | 0.002 | 0.068 | 1.998 | 1.932 | -3.3 % | met |
| static_phase | schematic | at most 60 | 11.67 | 9.581 | 48.33 | 50.42 | +3.5 % | met |
| ref_spur | schematic | at most -35 | -43.99 | -41.78 | 8.992 | 6.777 | -6.3 % | met |
| jitter | estimate | at most 4.0 | 0.928 | 0.9276 | 3.072 | 3.072 | +0.0 % | met |
| jitter_stretch | estimate | at most 3.0 | 0.928 | 0.9276 | 2.072 | 2.072 | +0.0 % | met (stretch) |
| bandwidth_low | model | at least 5 | 6.472 | 6.772 | 1.472 | 1.772 | +6.0 % | met |
| bandwidth_high | model | at most 12 | 8.225 | 8.255 | 3.775 | 3.745 | -0.2 % | met |
| phase_margin | model | at least 50 | 57.48 | 57.49 | 7.475 | 7.494 | +0.0 % | met |
| cold_start | model | at most 3.0 | 2.932 | 2.872 | 0.068 | 0.128 | +2.0 % | met |
| agree_phase_peak | model and schematic | at most 20 | 4.3 | 4.61 | 15.7 | 15.39 | -1.5 % | met |
| agree_phase_settle | model and schematic | at most 20 | 21.43 | 21.43 | -1.43 | -1.43 | +0.0 % | missed |
| agree_ratio_peak | model and schematic | at most 20 | 3.2 | 2.96 | 16.8 | 17.04 | +1.2 % | met |
| agree_ratio_settle | model and schematic | at most 20 | 2.22 | 2.22 | 17.78 | 17.78 | +0.0 % | met |
| ring_start | schematic | at most 0 | 0 | 0 | 0 | 0 | +0 | met |
| ring_start_mismatch | schematic | at most 0 | 0 | 0 | 0 | 0 | +0 | met |
| tuning_flatness | schematic | at most 10 | 4.81 | 4.52 | 5.19 | 5.48 | +2.9 % | met |
| loop_count | schematic | at most 0 | 0 | 0 | 0 | 0 | +0 | met |
| loop_correction | schematic | at most 20 | 3.57 | 6.08 | 16.43 | 13.92 | -12.5 % | met |
| bias_temperature | schematic | at most 6 | 1.004 | 1.004 | 4.996 | 4.996 | +0.0 % | met |
| bias_corner | schematic | at most 10 | 4.019 | 4.019 | 5.981 | 5.981 | +0.0 % | met |
| bias_start | schematic | at most 1 | 4.669e-05 | 4.669e-05 | 1 | 1 | +0.0 % | met |
| pump_trim_step | schematic | at most 8 | 7.68 | 7.68 | 0.3199 | 0.3199 | +0.0 % | met |
| preset_error | schematic | at most 15 | 7.484 | 7.484 | 7.516 | 7.516 | +0.0 % | met |
| preset_count | schematic | at most 3 | 0.0003133 | 0.0003133 | 3 | 3 | +0.0 % | met |
| preset_leak | schematic | at most 15 | 4.109 | 4.109 | 10.89 | 10.89 | +0.0 % | met |
| loop_settled | schematic | at least 1 | 1 | 1 | 0 | 0 | +0.0 % | met |
<!-- end -->

## 12. Corner crossings

The locked corners pair slow transistors with a hot die and high resistors and capacitors, and fast transistors with a cold die and low ones. The specification's ranges (0.7 V ±5 %, −40 to 125 °C, resistors and capacitors within 20 %) also allow the crossings of those pairs. `make crossings` runs the shortest bench of each block once at four of them, outside CI, and writes build/crossings/table.md. The benches are ring (vco, outbuf, bias, divbuf and div23), divider (div), pump (bias and cp), preset (lf) and model. The model bench characterises refbuf, the PFD, the pump, the filter, the divider and the ring at the crossing and then runs the loop model and the jitter estimate, so it shows whether the loop still calibrates and locks there and what bandwidth, phase margin and jitter it keeps. The loop and agree benches are not run at the crossings.

The crossings are set as follows, each from a locked corner with one or two values changed.

| Crossing | signoff sim arguments | Process | vdd (V) | Temperature (°C) | rscale, cscale |
|---|---|---|---|---|---|
| ss_cold | `--corner ss --at temp=-40` | ss | 0.665 | −40 | 1.2 |
| ff_hot_lowv | `--corner ff --at temp=125 --at vdd=0.665` | ff | 0.665 | 125 | 0.8 |
| ss_rc_low | `--corner ss --at rscale=0.8 --at cscale=0.8` | ss | 0.665 | 125 | 0.8 |
| ff_rc_high | `--corner ff --at rscale=1.2 --at cscale=1.2` | ff | 0.735 | −40 | 1.2 |

The table below gives each row's figure and, in parentheses, its margin to the limit in the row's unit. The figures are from the schematic, from `make crossings JOBS=4 N=20` at commit 5899ccf, with the CTAT bias, the pump of base 13, the preset DAC and the ring's 100 kΩ switch-node holds. The jitter rows are estimates from simulated sensitivities and device noise (section 10), and the bandwidth, phase margin and cold start come from the model.

| Row | Limit | ss_cold | ff_hot_lowv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| range_low | ≤ 4 GHz | 1.723 (2.277) | 3.014 (0.986) | 2.042 (1.958) | 2.675 (1.325) |
| range_high | ≥ 5 GHz | 7.716 (2.716) | 9.608 (4.608) | 6.822 (1.822) | 11.4 (6.404) |
| band_overlap | ≥ 25 % | 47.42 (22.42) | 258.6 (233.6) | 112.9 (87.9) | 213.6 (188.6) |
| iq_spacing | ≤ 3 deg | 1.676 (1.324) | 1.611 (1.389) | 1.716 (1.284) | 1.548 (1.452) |
| divider_margin | ≥ 1 | 1.611 (0.6105) | 2.229 (1.229) | 1.682 (0.6818) | 2.651 (1.651) |
| jitter | ≤ 4 ps | 1.223 (2.777) | 1.43 (2.57) | 1.333 (2.667) | 1.161 (2.839) |
| jitter_stretch | ≤ 3 ps | 1.223 (1.777) | 1.43 (1.57) | 1.333 (1.667) | 1.161 (1.839) |
| bandwidth_low | ≥ 5 MHz | 6.34 (1.34) | 6.841 (1.841) | 7.423 (2.423) | 6.082 (1.082) |
| bandwidth_high | ≤ 12 MHz | 8.265 (3.735) | 8.921 (3.079) | 8.866 (3.134) | 7.622 (4.378) |
| phase_margin | ≥ 50 deg | 58.07 (8.068) | 58.02 (8.018) | 58.84 (8.836) | 57.41 (7.408) |
| cold_start | ≤ 3 us | 2.92 (0.08) | 2.928 (0.072) | 2.924 (0.076) | 2.904 (0.096) |
| ring_start | ≤ 0 | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| ring_start_mismatch | ≤ 0 | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| tuning_flatness | ≤ 10 % | 7.15 (2.85) | 8.59 (1.41) | 4.38 (5.62) | 4.91 (5.09) |
| bias_temperature | ≤ 6 % | 1.227 (4.773) | 1.093 (4.907) | 0.7961 (5.204) | 1.989 (4.011) |
| bias_corner | ≤ 10 % | 2.601 (7.399) | 1.675 (8.325) | 4.586 (5.414) | 3.086 (6.914) |
| bias_start | ≤ 1 % | 0.000219 (0.9998) | 0.0002436 (0.9998) | 4.644e-05 (1) | 0.0003612 (0.9996) |
| pump_trim_step | ≤ 8 % | 7.677 (0.3226) | 7.505 (0.4949) | 7.582 (0.4175) | 7.684 (0.3163) |
| preset_error | ≤ 15 mV | 5.908 (9.092) | 6.277 (8.723) | 7.653 (7.347) | 7.131 (7.869) |
| preset_count | ≤ 3 mV | 1.758 (1.242) | 0.0004549 (3) | 0.0005594 (2.999) | 0.0005292 (2.999) |
| preset_leak | ≤ 15 nA | 1.379 (13.62) | 7.097 (7.903) | 4.342 (10.66) | 4.109 (10.89) |

Every row is met at all four crossings. Every ring oscillates and every divider divides, and in the loop model every loop of the sweep calibrates and locks (29 to 36 loops a crossing, none unlocked). The least bandwidth is 6.08 MHz, at ff_rc_high (band 8 at N = 19 with trim 6, locked at 0.569 V), and the greatest 8.92 MHz, at ff_hot_lowv. The unit current times R stays within 2.0 % over temperature and within 4.6 % of its typical value, so the loop gain no longer follows the temperature and the passives as it did before the CTAT leg (design review DR22), when the least bandwidth was 4.71 MHz at ss_cold and 3.79 MHz at ff_rc_high and the greatest 12.29 MHz at ss_rc_low (the failure notes "Least bandwidth 3.9 MHz at ss and -40 C", "Narrow loop and high jitter at ff with passives at 1.2" and "Greatest bandwidth over 12 MHz at ss with passives at 0.8"). The ring's header carries 3.19 to 8.47 times the ring's current with its mirror 3 σ weak, least at ff_rc_high. The cold start is at most 2.928 µs, at ff_hot_lowv, so it keeps 72 ns to its limit.

Before the scaling of the ring, at commit e93a01f, the I/Q spacing missed at all four crossings (3.89 to 4.27 deg, and no figure at ff_rc_high), ring_start_mismatch was 2 at ff_rc_high, where the bias mirror's mismatch slowed two seeds below the I/Q run's window, and the jitter estimate there was 6.15 ps with a starved ring (failure notes "Slow mismatch seeds read as start failures at ff with passives at 1.2" and "Narrow loop and high jitter at ff with passives at 1.2").

The table below gives each run's CPU time, the cpu_s that the bench prints.

| Crossing | ring (s) | model (s) | divider (s) | pump (s) | preset (s) | Total (s) |
|---|---|---|---|---|---|---|
| ss_cold | 202.1 | 225.1 | 123.5 | 5.5 | 40.1 | 596.3 |
| ff_hot_lowv | 299.6 | 330.6 | 177.4 | 8.2 | 31.4 | 847.2 |
| ss_rc_low | 286.1 | 205.3 | 116.2 | 7.6 | 28.3 | 643.5 |
| ff_rc_high | 356.8 | 313.0 | 129.9 | 7.4 | 33.5 | 840.6 |
| Total | 1144.6 | 1074.0 | 547.0 | 28.7 | 133.3 | 2927.6 |

With `JOBS=4` the ring runs take three tuning points side by side and their load deck beside them, and the other runs go four at a time. The whole target took about 14 minutes of wall time on the 8-core machine, which a loop bench run and `make wireload CORNER=tt` shared.

## 13. Logic layout

The logic (top module bobriq_ctrl) is placed and routed by the stock OpenROAD flow scripts on the asap7 platform, run by flow/run.sh with the settings of flow/config.mk and the constraints of flow/bobriq_ctrl.sdc. Yosys reads the SystemVerilog through its slang front end and maps it to the slow library. Floorplan, placement, clock tree and routing are the flow's own steps, at 30% utilisation and a placement density of 0.45, with as many threads as the machine has cores, whose idle OpenMP threads sleep rather than spin. The stock metrics reports of each step are left out, since the bench times the routed design itself, and the global route step leaves its pin access to detailed routing, which repeats it in full (flow/global_route_pre.tcl). Timing repair sees the slow and the fast library together, and may use LVT cells beside RVT. The repair after the clock tree runs in flow/post_cts.tcl, because the SDC propagates the clocks only once the tree is marked as built.

The clocks are listed in the table below. clk_div and clk_tap are timed well above their rates in lock, so that a written band 0 at the fast corner is covered.

| Clock | Period (ps) | Frequency | Source |
|---|---|---|---|
| clk_ref | 4000 | 250 MHz | Reference |
| clk_div | 1333 | 750 MHz | Feedback divider output |
| clk_tap | 667 | 1.5 GHz | fvco/8 from the third divider cell |

Every cell and net delay is derated by 5% at both corners, 0.95 early and 1.05 late. The bus inputs and rst_n arrive 800 ps after a clk_ref edge from a BUFx2 driver, and every output is required 800 ps before the next clk_ref edge into 4 fF. Signals between the clocks pass through two-flop synchronisers, except the count value, which is read across once the synchronised busy flag has fallen. Each crossing is bounded by a set_max_delay that ignores clock latency and has no hold check, as the table below gives. A crossing whose flops the SDC cannot find stops the run.

| Crossing | From | To | Bound (ps) |
|---|---|---|---|
| Count window | clk_ref flop | clk_tap synchroniser | 667 |
| Counter busy | clk_tap flop | clk_ref synchroniser | 667 |
| Count value | clk_tap count flops | clk_ref flops | 4000 |
| Lock sample | clk_div flop | falling-edge clk_ref synchroniser | 1333 |
| Reset release | rst_n | clk_tap reset synchroniser | 800 + 667 |
| Reset release | rst_n | clk_div reset synchroniser | 800 + 1333 |

The flow bench (benches/flow.sh) runs the flow, then times the routed design with its extracted SPEF in OpenROAD at the platform's slow, fast and typical libraries, with the same SDC. Its violations are the detailed router's DRC count plus the nets that fail the antenna check. The power is taken at the typical library with every clock at its SDC rate and every input toggling 0.1 times a cycle, propagated through the logic, so it is an estimate of activity on a routed netlist.

<!-- results: flow -->
The table below gives figures of the flow bench (routed layout, OpenROAD flow, one run under tt) from the clean-clone CI run of 2026-12-22 (bash .ci/run in a fresh clone with an empty HOME at commit 6259e5d, signoff 1.6c). A blank cell is a figure that the bench did not print at that corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Detailed-route DRC errors | 0 |  |  |
| Nets that fail the antenna check | 0 |  |  |
| Violations, the two counts above | 0 |  |  |
| Worst setup slack, slow and fast, 5% derate (ns) | 0.0583 |  |  |
| Worst hold slack, slow and fast, 5% derate (ns) | 0.0277 |  |  |
| Power at typical, an estimate from set activity (uW) | 1231.3 |  |  |
| Bench CPU time (s) | 801.6 |  |  |
<!-- end -->

The router's DRC and the antenna check are the only layout checks. The flow's `make lvs` fails as installed, so no LVS was run on the logic's layout, and the platform's KLayout DRC deck was not run either. Detailed routing takes about two thirds of the bench's CPU time, and its first two iterations each reroute every net (the failure note "CPU time of the logic's OpenROAD flow").

The routed layout is shown below with its routing metals M2 to M7. It was drawn by doc/plots/layout_plot.py from the GDS of the same run.

![Routed layout of the logic](plots/layout.png)


## 14. Planted faults

Four faults are planted to show that the sign-off catches slips of the kind a designer makes. Each is a patch in tests/faults, whose first lines say that it is a deliberate test bug, and signoff applies it to a copy of the project, reruns the bench of the row that it must fail at every corner of that row, and passes the fault only if the row fails there and passes in the clean run. A crash is no catch. The faults are listed in the table below.

| Fault | Slip | Row that must fail |
|---|---|---|
| divider_bits_reversed | The programming bits of the 2/3 chain wired in reverse order, p3 to the first cell | divider_margin (divider bench) |
| pump_unit_double | The pump's reference unit drawn with 64 fins where the mirror ratios assume 32, so every pump unit carries twice its current | phase_margin (model bench) |
| lock_forgives_repeat | A lock detector that lets one repeat of its samples pass | logic_bench (logic bench) |
| flow_slow_corner_libraries | The flow's slow corner given the fast libraries in flow/config.mk, so repair never sees slow timing | flow_setup (flow bench) |

Every sign-off run, CI's included, runs all four. Each is aimed at the shortest bench that shows its slip, and the divider bench gives a margin of 0 as soon as a ratio fails at half of f_req, so the divider fault costs about a quarter of the bench. The pump fault moves a row of the model: the trim is set from the ring's slope alone, so it cannot take back a pump that is twice as strong.

Each fault was also run on its own before it went into the configuration. The table below gives what those runs found, all from the schematic or the routed layout as the bench measures it.

| Fault | Run | Result |
|---|---|---|
| divider_bits_reversed | `signoff run signoff/bobriq.toml --only faults` at commit fd5e174 | fmax_ratio 0 at tt, ss and ff, as no frequency divides at every ratio (limit at least 1.0) |
| pump_unit_double | `signoff sim` of the model bench at ss on a patched copy at commit f15dd76, and again on the redrawn patch at commit 21e1de1, after the pump's mirrors moved to 32 fins at 120 nm | phase margin 33.0 and 33.5 deg (limit at least 50) and greatest bandwidth 16.6 and 17.3 MHz (limit at most 12), at f15dd76 and 21e1de1 |
| lock_forgives_repeat | `signoff run signoff/bobriq.toml --only faults` at commit fd5e174 | logic.failures 7 (limit 0), among them lock held past 2,468 slip cycles of a ring stuck 0.5% fast, and no lock drop in the loss-of-lock cases |
| flow_slow_corner_libraries | `signoff sim signoff/bobriq.toml flow` on a patched copy at commit 48f7cce | setup slack −0.0958 ns at the slow corner (a recovery check in the clk_tap domain), with 0 violations and 0.0206 ns of hold slack |

The `--only faults` run was stopped after both of its faults had run, in the clean rerun of every row that it adds to judge them, so it gave no verdict of its own. All four were then run by the clean-clone CI run of section 15, each on its own patched copy, and each was caught, as the table below gives.

| Fault | Caught by | Figure in the patched copy | Bench CPU time (s) |
|---|---|---|---|
| divider_bits_reversed | divider_margin | fmax_ratio 0 at tt, ss and ff | 75 over three corners |
| pump_unit_double | phase_margin | 42.7 deg at ss, with the three corners from 42.7 to 51.3 deg and two of them under 50, and the greatest bandwidth 14.2 to 15.4 MHz | 603 over three corners |
| lock_forgives_repeat | logic_bench | 7 failures | 17.5 |
| flow_slow_corner_libraries | flow_setup | −0.0591 ns | 811 |

## 15. Sign-off run

The clean-clone CI run of 2026-12-22 ran `bash .ci/run` in a fresh clone of commit 6259e5d with an empty HOME and the shared folder beside it, on the 8-core machine with no other run. It installs the tools, builds the measurement tool and the model, runs `make check` (140 of 140 tests passed) and then `signoff run signoff/bobriq.toml` whole, with the four planted faults. Its verdict was SIGNOFF PASS with exit status 0. The lock check and the goal (power_total_mw, 4.38 mW against at most 20) passed, the spec check passed all 39 of its items, and the four faults were caught (section 14). Its agree_phase_settle item compares the model with the fitted loop. Against the whole transistor loop, in the make step FULL=1 runs at commit 6aaa227, that row is missed at ss (46.5 %) and ff (37.3 %) (section 6), so not every row of the specification is met. The stretch row logic_power was missed and printed (1231.3 µW against 1000 µW), which gates nothing and stands in signoff/pending. The tables of sections 3 and 5 to 10 and 13 and the README are generated from this run.

The run took 10,847 CPU-s in its benches and faults, of which the faults took 2,534, and about 39 minutes of wall time for the whole of `bash .ci/run` (section 9). The flow bench and the flow fault ran on eight threads. The clean-clone CI run at commit 6aaa227 ended SIGNOFF FAIL on loop_correction at ss (20.98 %), the miss of the failure note "Tie at ss without twins", which commit 0e4b9dd mends; the run at commit 0e4b9dd ended SIGNOFF PASS with the same figures as this one.

## 16. Open items

Every row that is not met or not built yet stands in signoff/pending with its reason and best figure, which CI prints. The run of section 15 misses no row, but agree_phase_settle, which it takes against the fitted loop, is missed against the whole transistor loop. The table below gives the open rows, of which logic_power is a stretch row and is printed only.

| Row | Worst figure | Limit | Why it is open |
|---|---|---|---|
| agree_phase_settle, against the whole transistor loop | 46.5 % at ss (37.3 % at ff, 16.3 % at tt) | at most 20 % | The model settles after a 20 ps phase step in 72.8 ns at ss, the whole loop in 136.1 ns, in make step CORNER=ss N=18 FULL=1 at commit 6aaa227 (section 6). The peaks and the ratio step agree within 7 %. The cause is not found. |
| logic_power (stretch) | 1231.3 µW | at most 1000 | The vectorless estimate of the routed logic rose with the preset division and the line checks (failure note "Logic power estimate raised by the shared line comparison"). The row is printed and gates nothing. |

The project's own open items are the whole-transistor loop runs from 200 ps of error of section 7, which predate this design and still start from mid window, and the band and trim held through a temperature change after calibration (section 4). No row asks the held band to follow temperature, and every bench calibrates at the temperature it runs at, so no run shows the loop after such a change. The divider's phase at release is not aligned with the reference, so the first comparison after release can move the filter away from its preset (section 4). No row holds the preset's effect on the cold start alone.
