# BOBRIQ datasheet

## 1. Design

BOBRIQ is an integer-N charge-pump PLL that makes the four quarter-rate clocks of a forwarded-clock die-to-die transmitter (I, Q, IB and QB) at 4.0 to 5.0 GHz from a 250 MHz reference, with N = 16 to 20. It is designed on the ASAP7 predictive FinFET models for 0.7 V ±5% and −40 to 125 °C, and it is pre-layout: every figure in this datasheet is a schematic figure, simulated with junction areas from the fin count of each device and 0.15 fF of estimated wire on every local net.

The oscillator is a four-stage pseudo-differential inverter ring with cross-coupled inverters in every stage and a crossed wrap. Each of its eight nodes carries a 4-bit switched-capacitor bank, which sets one of 16 bands, and a MOS capacitor to the control voltage, which tunes inside the band. This is the band scheme of the rotary travelling-wave oscillator of "A 12 GHz 30 mW 130 nm CMOS Rotary Travelling Wave Voltage Controlled Oscillator" (Section 3), carried to a ring. Frequency rises with vctrl and falls with the band code, so band 0 is the fastest.

The blocks are listed in the table below. Each is one subcircuit in spice/.

| Block | File | Function |
|---|---|---|
| bias | bias.sp | Beta-multiplier with start-up, 16.5 µA reference, nbias and pbias mirror gates |
| refbuf | refbuf.sp | Two inverters that square the 250 MHz reference |
| pfd | pfd.sp | Tri-state PFD of two TSPC flip-flops, reset through a delay against the dead zone |
| cp | cp.sp | Source-switched pump, idle branch held by a unity-gain buffer, replica loop that matches UP to DN, Icp = 16.5 µA × (4 + trim) |
| lf | lf.sp | Third-order filter with a switched preset ladder on all three capacitor nodes |
| vco | vco.sp | Four-stage ring, 16-band bank and MOS capacitor on every node, PMOS header from pbias |
| outbuf | outbuf.sp | One first-stage inverter on each ring node, drivers for I = p0, Q = p2, IB = n0, QB = n2, and the divider tap from p1 |
| divbuf | divbuf.sp | Drives the divider from the tap |
| div23, div | div23.sp, div.sp | Four TSPC 2/3 cells in a modulus chain, N = 16 + p, with tap8 = fvco/8 from the third cell |
| bobriq | bobriq.sp | The top, which wires the blocks |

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

## 3. Loop filter

The filter is sized on the whole network, with the third pole, the load of C3 on C1 and the 2 ns sampling delay included, for a crossover of 7.75 MHz at Icp·Kvco/N = 150 µA × 90 MHz/V. Its values are given in the table below, each spread by ±20% over the corners.

| Element | Value |
|---|---|
| C1 | 1.0 pF |
| R2, C2 | 3.7 kΩ, 31 pF |
| R3 | 14 kΩ |
| C3 | 87 fF, plus about 13 fF of ring MOS capacitance on vctrl at tt |

## 4. Calibration and logic

The calibration logic is not built yet, so every loop run here starts from a band, trim code and vctrl set by its bench. The logic will run on clk_ref, search the band by counting clk_tap (fvco/8) with the ratio held at 16, set the trim from counts at 0.25 and 0.75 of vdd, and watch lock. The rules below are part of its definition, and each comes from the design review (doc/design_review.rst).

- RATIO resets to 16. An accepted RATIO write before lock restarts the band search at once with the new ratio and does not count as a restart.
- A RATIO write while locked keeps the band only if the new target lies inside the band's measured span with 10% margin, and then recomputes the trim for the new N from the stored two-point difference.
- If the two-point line misses the target and the band moves one step, the trim step is not repeated. One 40-cycle count at 0.50·vdd in the new band is taken instead, and the stored slope is scaled by the square of the frequency ratio.
- Lock asserts after 64 clean samples and a single repeat drops it and restarts the sequence. After three restarts the sequence stops with calibration failed set. The restart count is cleared only after lock has held for 4096 reference cycles.

## 5. Results

<!-- results: rows -->
The table below gives every row of the specification from the clean-clone CI run of 2026-12-20 (bash .ci/run, signoff 1.6c). Every figure is from the schematic (no layout is drawn). A blank cell is a corner that the run could not measure or a row with no bench yet, for the reason in signoff/pending, and n/a a corner at which the row is not taken. A figure of a row with a failed corner is read from its bench log.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| range_low | ≤ 4.0 GHz | 2.296 | 1.47 | 3.515 | pass |
| range_high | ≥ 5.0 GHz | 8.821 | 6.44 | 11.77 | pass |
| band_overlap | ≥ 25 % | 136.1 | 50 | 306.5 | pass |
| iq_spacing | ≤ 3.0 deg |  |  |  | open (pending) |
| divider_margin | ≥ 1.0 | 1.835 | 1.396 | 2.13 | pass |
| lock_tt | ≤ 2.0 ps | 0.381 | n/a | n/a | pass |
| lock | ≤ 2.0 ps | 0.381 | 4.136 |  | open (pending) |
| static_phase | ≤ 60 ps | 15.68 | 12.48 |  | open (pending) |
| ref_spur | ≤ -35 dBc | -78.42 | -52.57 |  | open (pending) |
| power | ≤ 20 mW | 0.9078 | n/a | n/a | pass |
| power_stretch | ≤ 14 mW | 0.9078 | n/a | n/a | stretch, printed only |
| jitter | ≤ 4.0 ps |  |  |  | open (pending) |
| jitter_stretch | ≤ 3.0 ps |  |  |  | stretch, printed only |
| bandwidth_low | ≥ 5 MHz |  |  |  | open (pending) |
| bandwidth_high | ≤ 12 MHz |  |  |  | open (pending) |
| phase_margin | ≥ 50 deg |  |  |  | open (pending) |
| cold_start | ≤ 3.0 us |  |  |  | open (pending) |
| agree_phase_peak | ≤ 20 % |  |  |  | open (pending) |
| agree_phase_settle | ≤ 20 % |  |  |  | open (pending) |
| agree_ratio_peak | ≤ 20 % |  |  |  | open (pending) |
| agree_ratio_settle | ≤ 20 % |  |  |  | open (pending) |
| logic_bench | ≤ 0 |  | n/a | n/a | open (pending) |
| logic_cases | ≥ 7 |  | n/a | n/a | open (pending) |
| logic_reset | ≤ 0 |  | n/a | n/a | open (pending) |
| flow_route | ≤ 0 |  | n/a | n/a | open (pending) |
| flow_setup | ≥ 0 ns |  | n/a | n/a | open (pending) |
| flow_hold | ≥ 0 ns |  | n/a | n/a | open (pending) |
| logic_power | ≤ 1000 uW |  | n/a | n/a | stretch, printed only |
<!-- end -->

## 6. Bench cost

<!-- results: benches -->
The table below gives the CPU time of each bench at each corner from the clean-clone CI run of 2026-12-20 (bash .ci/run, signoff 1.6c), summed from the ngspice logs of the bench's own runs.

| Bench | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| ring | 1061.8 | 1111.4 | 1148.1 |
| divider | 713.7 | 699.1 | 896.6 |
| loop | 3421.3 | 3164.2 |  |
<!-- end -->

The tables of sections 5 and 6 are generated by doc/results.py from the output folder of a whole sign-off run.

## 7. Open items

Every row that is not met or not built yet is listed in signoff/pending with its reason. In particular, the mismatch run of the ring (I/Q spacing), the loop model (jitter estimate, bandwidth, phase margin and cold start), the comparison of the model with the transistors, and the calibration logic with its flow are not built yet.
