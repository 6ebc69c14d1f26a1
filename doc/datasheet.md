# BOBRIQ datasheet

## 1. Design

BOBRIQ is an integer-N charge-pump PLL that makes the four quarter-rate clocks of a forwarded-clock die-to-die transmitter (I, Q, IB and QB) at 4.0 to 5.0 GHz from a 250 MHz reference, with N = 16 to 20. It is designed on the ASAP7 predictive FinFET models for 0.7 V ±5% and −40 to 125 °C, and it is pre-layout: every figure in this datasheet is a schematic figure, simulated with junction areas from the fin count of each device and 0.15 fF of estimated wire on every local net.

The oscillator is a four-stage pseudo-differential inverter ring with cross-coupled inverters in every stage and a crossed wrap. Each of its eight nodes carries a 4-bit switched-capacitor bank, which sets one of 16 bands, and MOS capacitors that tune inside the band. The MOS capacitors are split so that the tuning curve is flat over the middle half of the control window. SLVT devices have their channel on a node that a source follower holds below vctrl, and cover the upper three quarters of the window, while SRAM-threshold devices on vctrl itself cover its bottom quarter. This is the band scheme of the rotary travelling-wave oscillator of "A 12 GHz 30 mW 130 nm CMOS Rotary Travelling Wave Voltage Controlled Oscillator" (Section 3), carried to a ring. Frequency rises with vctrl and falls with the band code, so band 0 is the fastest.

The blocks are listed in the table below. Each is one subcircuit in spice/.

| Block | File | Function |
|---|---|---|
| bias | bias.sp | Beta-multiplier with start-up, 16.5 µA reference, nbias and pbias mirror gates |
| refbuf | refbuf.sp | Two inverters that square the 250 MHz reference |
| pfd | pfd.sp | Tri-state PFD of two TSPC flip-flops, reset through a delay against the dead zone |
| cp | cp.sp | Source-switched pump, idle branch held by a unity-gain buffer, replica loop that matches UP to DN, Icp = 16.5 µA × (4 + trim) |
| lf | lf.sp | Third-order filter with a switched preset ladder on all three capacitor nodes |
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
| trim3..trim0 | input | Pump trim, Icp = 16.5 µA × (4 + trim) |
| ratio3..ratio0 | input | N − 16 |
| cp_en | input | Pump enable |
| preset_en, preset_sel1..0 | input | Filter preset, to 0.25 of vdd for code 01, 0.75 for 11 and 0.50 for 10 or 00 |
| clk_i, clk_q, clk_ib, clk_qb | output | Quadrature clocks, each for one serializer clock input |
| clk_ref, clk_div, clk_tap | output | Reference, divided clock and fvco/8 for the logic |

## 3. Loop filter and dynamics

The filter is sized on the whole network, with the third pole, the load of C3 on C1 and the 2 ns sampling delay included, for an open-loop unity-gain frequency of 7.75 MHz at Icp·Kvco/N = 150 µA × 90 MHz/V. Its values are given in the table below, each spread by ±20% over the corners.

| Element | Value |
|---|---|
| C1 | 1.0 pF |
| R2, C2 | 3.7 kΩ, 31 pF |
| R3 | 14 kΩ |
| C3 | 87 fF, plus the ring's MOS capacitance on vctrl (section 5) |

Bandwidth in this datasheet is the open-loop unity-gain frequency, where the phase margin is taken. The closed-loop −3 dB bandwidth and peaking are given beside it. The calibration trims the pump so that Icp·Kvco/N lands 5% below 13,500 A·Hz/V, with Kvco taken from the two-point count. Because the ring's local slope stays within 10% of that secant over the middle half of the window, the trimmed loop gain follows it there.

## 4. Calibration and logic

The logic runs on clk_ref at 250 MHz. It searches the band by counting clk_tap (fvco/8) with the ratio held at 16, trims the pump from two counts in the chosen band, and then watches lock. The counter runs on clk_tap, and its window and count cross between the domains through two-flop synchronisers. The sequence from reset release is given in the table below.

| Step | Action | Reference cycles |
|---|---|---|
| 1 | Pump off, ratio 16, filter preset to 0.50·vdd | 16 |
| 2 | Binary band search, four steps of 8 settling and 32 counting cycles, then the neighbour across the target counted and the nearer band kept | 200 |
| 3 | 128-cycle counts at 0.25·vdd and 0.75·vdd after 8 settling cycles each, trim from their difference | 272 |
| 3a | Only if the two-point line misses the target: the band moves one step, and one 40-cycle count at 0.50·vdd follows 8 settling cycles | 48 |
| 4 | Ratio N, preset released, pump on, acquisition | up to 100 |
| 5 | Lock: clk_div halved and sampled on the falling clk_ref edge alternates for 64 cycles | 64 |

The trim is trim = round(0.95 × 18.33 × N / d) − 4, clamped to 0 to 15, where d is the difference of the two 128-cycle counts. Calibration fails when the target lies outside every band or d is under 6 counts. A single repeat of the lock samples drops lock and restarts at step 1. After three restarts the sequence stops with calibration failed set, until reset or a RATIO write, and the restart count is cleared only after lock has held for 4096 reference cycles. RATIO resets to 16, and a write before lock restarts step 1 at once without counting as a restart. A RATIO write while locked keeps the band when the new target lies in the middle half of the band's measured span, where the tuning curve is flat, and then recomputes the trim from the stored difference. Otherwise the sequence recalibrates.

The registers are listed in the table below. A value of RATIO outside 16 to 20 is refused, and the old ratio is kept.

| Register | Address | Bits | Access | Function |
|---|---|---|---|---|
| RATIO | 0 | 4:0 | rw | N, 16 to 20, reset 16 |
| BAND | 1 | 3:0, 7 | rw | Band from the search. Bit 7 holds a written band and skips the search. |
| TRIM | 2 | 3:0, 7 | rw | Trim from step 3. Bit 7 holds a written trim and skips the trim. |
| STATUS | 3 | 0 to 3 | r | Lock, calibrating, calibration failed, ratio refused |

The logic is nine SystemVerilog modules. Yosys (read_slang, generic synthesis) maps it with no latch and no warning, which a ctest case checks. The Icarus reset test counts the output bits that are unknown after reset, and the logic bench closes the loop around the C++ model of section 6 at tt with the characterisation in tests/cases/model_tt.char.

## 5. Oscillator

The ring covers the output range at every corner in 16 bands. The table below gives its figures, from the schematic.

<!-- results: ring -->
<!-- end -->

The ring bench measures each point over three periods after two, with a maximum step of 1/58 of the band's mid-window period and at most 3 ps (2.5 ps at ff). Its decks leave out the top's wire loads on the ring nodes and use xmu=0.4, so they read the ring a little fast against the ring inside the loop (the failure note "Transistor loop settles slower than its behavioural fit" gives 1.9% at tt). The loop bench therefore fits its own ring from decks with the top's loads and the loop's options.

## 6. Loop model

The model is an event-driven C++17 simulation of the loop around the Verilated logic (model/README.md). Between events it advances the three-node filter and the ring phase exactly, with the ring linearised at the start of each interval, and the ring's gain is the local slope of f(vctrl) at the operating point. Its parameters come from the model bench's block simulations at each corner: f(vctrl) of each band that holds a target at five control voltages, the ring's load on vctrl, the pump's currents for every trim against vctrl, the PFD and pump transfer around zero phase, the divider's delays and the filter's values. The sweep takes every such band held by BAND bit 7 at every ratio, and every pair of ratios through a cold start and a RATIO write while locked, with the trim that the logic picks. The table below gives its figures at each corner.

<!-- results: model -->
<!-- end -->

## 7. Loop runs on transistors

The whole transistor loop costs too much CPU time to settle at every corner in CI, so the loop bench takes two runs in its place. Run 1 settles for 130 reference cycles from the preset band, trim and vctrl with DIV 200 ps early, with the transistor refbuf, PFD, pump, filter and bias around a ring and divider that give only the divided edge. The fitted ring is a quartic through five points of the band, run at the loop's 4 ps step with the top's wire loads, and loads vctrl with its measured capacitance. A 9 ns run of the whole loop with the pump off calibrates the fit and gives the divider delay. Run 2 is 20 reference cycles of the whole transistor loop, with the reference aligned to the transistor divider's first edge by a short pre-run and vctrl started at the fitted lock voltage. Its last ten cycles before the step give the static phase error, the spur, the power and the count of every divider period, and a 20 ps reference step follows for nine cycles. Run 1 is then run again from the same state with the same step, and the corrections are compared cycle by cycle. The table below gives the loop bench's figures, from the schematic.

<!-- results: loop -->
<!-- end -->

The transistor loop first settled about twice as slowly as its behavioural fit. The cause was a start-frequency error at the preset vctrl (the failure note "Transistor loop settles slower than its behavioural fit"), which the fit now carries.

The whole transistor loop from 200 ps of phase error over 500 ns is a make target (`make loop CORNER=... N=20 FULL=1`, about an hour of CPU a corner). Its runs are recorded in the table below.

<!-- results: full -->
<!-- end -->

## 8. Results

<!-- results: rows -->
<!-- end -->

## 9. Bench cost

<!-- results: benches -->
<!-- end -->

The tables of sections 5 to 9 are generated by doc/results.py from the output folder of a whole sign-off run.

## 10. Ring noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's phase noise is an estimate. The noise bench takes the ring at the band that holds 5.0 GHz at each corner, with vctrl set for 5.0 GHz. It forms each node's impulse sensitivity function from the simulated waveform as Γ = f′/(f′² + f″²), normalised so that a sine gives an rms of 1/√2, and checks it with 20 charge kicks of 0.5 fC in one transient. Device noise comes from .noise at 17 states over the cycle, with each ring node held at its sampled voltage, and thermal and flicker noise are kept apart. The ring's term of the integrated jitter is its phase noise through the loop's high-pass, |1 − H|², from 10 kHz to 125 MHz, with the plan's loop at the corner's passives and the 2 ns sampling delay. Pump, filter, reference and divider noise are not in these figures, so the jitter row is still open. The table below gives the estimate.

<!-- results: noise -->
<!-- end -->

## 11. Open items

Every row that is not met or not built yet is listed in signoff/pending with its reason. In particular, the mismatch run of the ring (I/Q spacing), the whole jitter estimate, the comparison of the model with the transistors (agree bench), the logic's OpenROAD flow, the planted faults and the corner crossings are not built yet.
