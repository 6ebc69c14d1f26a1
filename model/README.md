# bobriq-measure

## 1. Design

`bobriq-measure` turns ngspice transient waveforms into the figures that the BOBRIQ benches report. It reads one `wrdata` file, finds rising edges by linear interpolation between samples at a given threshold, and computes one group of figures per command. The code is a small C++17 library (`bobriq_measure`) with a thin command line, built from this folder:

```
cmake -S model -B build/model -DCMAKE_BUILD_TYPE=Release
cmake --build build/model -j2
ctest --test-dir build/model --output-on-failure
```

Benches call the tool as `build/model/bobriq-measure` from the project root. Every figure is printed as a line `name = value` on stdout.

## 2. Input

The waveform file must be written by ngspice with `set wr_vecnames` and `set wr_singlescale`, so that it has one header line of vector names, one time column and one column per vector. The layout without `wr_singlescale` (the time column repeated before every vector) is also accepted when every repeated time column agrees. A signal can be named as in the header (`v(ref)`, `i(vsup)`) or by its bare node name (`ref`). Numeric options take SPICE scale suffixes (`4n`, `250meg`).

## 3. Commands

The commands and the figures that they print are given in the table below. Times are in seconds, levels in volts and frequencies in hertz.

| Command | Options | Figures |
|---|---|---|
| `freq` | `--signal NAME --level V [--skip K]` | `f_ghz` |
| `divide` | `--in NAME --out NAME --level V --ratio N [--skip K]` | `divide_ok`, `out_periods` |
| `lock` | `--ref NAME --div NAME --level V --period T --cycles M` | `lock_pp_ps`, `static_phase_ps`, `phase_mean_ps` |
| `spur` | `--signal NAME --level V --fref F --cycles M` | `spur_dbc`, `carrier_ghz` |
| `power` | `--current NAME --vdd V --period T --cycles M` | `power_mw` |
| `edges` | `--signal NAME --level V` | one `edge` line per rising edge |
| `ringpoint` | `--signal NAME --current NAME --level V --start T --hold T --ramp T --swing V [--settle T]` | `f_ghz`, `cload_f`, `hold_cycles`, `ramp_cycles` |
| `pfd` | `--ref NAME --div NAME --current NAME --up NAME --dn NAME --level V --period T --skip K --cycles M --fit T` | one `point` line (phase, charge) per cycle in phase order, `pfd_offset_c`, `pfd_gain_a`, `pfd_span_s`, `pfd_fitted`, `pfd_static_ps`, `pfd_deadzone_ps`, `pfd_gain_min`, `pfd_reset_s` |
| `codes` | `--f-low HZ --f-high HZ --ratio N`, with no FILE | `count_low`, `count_high`, `difference`, `line_error`, `trim`, `preset_code`, `preset_frac`, `in_window`, `keeps_band` |
| `errors` | `--ref NAME --div NAME --level V --period T` | one `cycle error_ps` line a REF edge, DIV - REF |
| `settle` | ERRORS `--from K [--final PS \| --next ERRORS] [--twin ERRORS] [--share S] [--period T] [--block M] [--tolerance PS] [--min-cycles M] [--response FILE]` | `start_ps`, `peak_ps`, `band_ps`, `final_ps`, `settle_cycles`, `settle_ns`, `cycles` |
| `settled` | ERRORS `[--block M] [--tolerance PS] [--from K]` | `settled_ps`, `block_change_ps` |
| `correction` | ERRORS `--fitted ERRORS --from K --step PS [--fitted-from K] [--twin ERRORS --fitted-twin ERRORS] [--table FILE]` | `correction_err_pct`, `correction_worst_cycle`, `correction_peak_ps`, `correction_cycles` |

`pfd` reads a PFD and pump transfer run (benches/model/pfd.sp). After the first skip REF edges, each of the next M cycles gives one point: the phase DIV - REF at the PFD inputs and the current integrated from T/8 before the REF edge to 7T/8 after it. A least-squares line through the points within `--fit` of zero gives the offset (charge at zero phase) and the gain (its slope), and `pfd_static_ps` is the line's zero. An interval between neighbouring points is dead when its slope is under half the gain, and the dead zone is the run of dead intervals that holds zero phase. `pfd_gain_min` is the least interval slope under the line over the gain, and `pfd_reset_s` the time that UP and DN are both high in the cycle nearest zero phase.

`settle` takes a step's response, the run less its unstepped twin when `--twin` is given, against a known final value (`--final`, or the settled error of the state after the step less the twin's with `--next`, or else the settled mean of the response's own last block), and interpolates within the cycle the last entry into the band of `--share` of the peak. `correction` compares the whole loop's correction of a reference step with the fitted loop's, cycle by cycle from each side's own step (`--from` and `--fitted-from`), each less its unstepped twin when both twins are given, as a share of the fitted peak. The `spur` window is Hann, so a bin-centred carrier and its sidebands keep their ratio and a drifting carrier does not leak into the sideband bins.

`codes` gives the counts and codes that the calibration logic would reach in a band whose ring runs at f-low at 0.25 of vdd and f-high at 0.75 of vdd, for ratio N, so that a bench can start a loop from the codes that the logic would choose.

## 4. Figures

The figures are defined as follows.

| Figure | Definition |
|---|---|
| `f_ghz` | Rising edges after the first K, counted as whole cycles over the time between the first and last of them |
| `divide_ok` | 1 when every complete output period after the first K holds exactly N input rising edges, counted from one output edge (inclusive) to the next |
| `out_periods` | Number of output periods checked |
| `phase_mean_ps` | Mean of t(DIV) - t(REF) over the last M REF edges, each paired with the nearest DIV edge |
| `static_phase_ps` | Magnitude of `phase_mean_ps` |
| `lock_pp_ps` | Peak-to-peak of the same edge errors |
| `spur_dbc` | Larger of the two sidebands at the carrier +- fref, relative to the carrier |
| `carrier_ghz` | Frequency of the largest DFT bin |
| `power_mw` | Time-weighted mean of -vdd * i over the last M periods |
| `f_ghz` of `ringpoint` | Whole cycles of the signal from its first rising edge after start to its last before hold, over their time |
| `cload_f` | -(Iramp - Ihold) / (swing / ramp), where Ihold is the mean current over those whole cycles and Iramp over the whole cycles from the first edge after hold + settle (100 ps by default) to the last edge of the record, each a trapezoid integral with its ends interpolated |
| `hold_cycles`, `ramp_cycles` | The whole cycles of each window, at least 6 and 3 |
| `count_low`, `count_high` | floor(f x 128 / (8 x 250 MHz)), the 128-cycle count of clk_tap. A window of the logic reads the floor or the count above it. |
| `difference` | d = count_high - count_low |
| `line_error` | e = 2T - count_low - count_high, with T = 16 N the count at N x 250 MHz |
| `trim`, `preset_code`, `in_window`, `keeps_band` | The calibration rules of section 12 on these counts; `preset_frac` is `preset_code`/64 |

A REF edge is used by `lock` only when half a period of record lies on both sides of it, so that a DIV edge beyond the end of the record cannot be paired with the wrong neighbour.

The spur record is the last M/fref seconds of the file, resampled uniformly and transformed by FFT. Because the record holds a whole number of reference periods, a locked carrier and its reference sidebands fall on bins and no window function is used. An unlocked carrier leaks into nearby bins and will read as a larger spur.

ngspice gives a voltage source that delivers power a negative branch current, so `power_mw` is positive for a supply that feeds the circuit. For the same reason a source that charges the ring's load on a rising ramp draws a negative current, and `ringpoint` fails when the load it finds is not positive. The whole cycles cancel the charge that the ring nodes swap with vctrl every cycle.

## 5. Errors

The tool exits non-zero with one line on stderr, naming the file and the problem, and prints no figure when any of the following occurs: a missing file, no header line, a garbled or non-finite number, a ragged row, a truncated last line, time running backwards, an unknown vector name, too few edges for the request, or a window longer than the record. `codes` also fails when a count exceeds the logic's 1023 or the difference is under 6 counts, where the logic fails calibration. Option errors exit with status 2.

## 6. Tests

The ctest cases are listed in the table below. Each is a named case of `measure_tests`, and the synthetic signals are generated by the test itself.

| Case | Known answer |
|---|---|
| `edges_interpolated` | Crossings of 0.3 at 3.0, 30.0 and 43.33 ps on a typed ramp |
| `freq_square`, `freq_skip` | 5.000 GHz square, with and without three 4 GHz start-up cycles |
| `divide_17_*`, `divide_wrong_ratio` | Divide by 17 passes, a missing input or output edge fails, ratios 16 and 18 fail |
| `lock_offset_wobble` | DIV 12.5 ps late with a +-1.5 ps wobble gives 3.00 ps peak-to-peak and 12.50 ps mean |
| `lock_swapped_sign` | The same pair swapped gives a mean of -12.50 ps |
| `lock_wobble_order` | Excursions of +3 and -1 ps in both orders give 4.00 ps |
| `lock_last_cycles` | 21 cycles reach a 300 ps settling error, 45 cycles exceed the record |
| `spur_pm_bessel` | PM of index 0.02 at 250 MHz on 5 GHz gives J1/J0 = -39.9996 dBc |
| `spur_am_upper_larger`, `spur_am_lower_larger` | Added AM of +-1% makes one sideband 9.5 dB larger, on either side |
| `spur_clean_square`, `spur_square_jitter` | A clean square is below -100 dBc, a 0.5 ps sinusoidal edge shift gives -42.10 dBc |
| `power_pulse`, `power_sign`, `power_window` | 0.875 mW from a pulsed 1.25 mA mean at 0.7 V, sign reversal, start-up excluded |
| `ring_point_known` | A 4.5 GHz sine with 30 uA of ripple on the current and 50 fF drawn over a 30 mV ramp of 1.2 ns: 4.5 GHz, 50.00 fF, 10 and 4 whole cycles |
| `ring_point_sign`, `ring_point_few_cycles` | A ramp that returns charge, a hold of five cycles and a record shorter than the ramp fail |
| `reader_scale_per_vector` | Layout without `wr_singlescale`, time running backwards, NaN |
| `cli_*` | The tool on generated files, on `tests/cases/measure_ngspice_clock.txt` and on broken files |
| `codes_known_counts` | Counts 263 and 313 at N = 19: e = 32, trim 8 (x = 20.89), code 42, in the window and outside its middle half; at N = 17 e = -32, code 22 and trim 6 |
| `codes_count_floor` | 4.25 GHz is 272 counts and 1 Hz less is 271 |
| `codes_trim_rounding` | x = 27.49 (N = 16, d = 32) gives trim 14 and x = 25.57 (N = 20, d = 43) trim 13; x beyond the code range gives 15 and 0 |
| `codes_preset_rounding` | 16 x 32 / 60 = 8.53 gives codes 41 and 23, 16 x 32 / 62 = 8.26 gives 40 and 24 |
| `codes_middle_half_edge` | \|e\| = 32 keeps the band at d = 56 and not at d = 54, on both sides of mid |
| `codes_window_edge` | \|e\| = 32 reaches the window at d = 34 and not at d = 32; e = -64 at d = 32 gives the clamp 14 |
| `codes_clamp` | e = +-100 at d = 40 gives codes 50 and 14 |
| `codes_faults` | A missing, garbled, negative, repeated or unknown option, a ratio of 15, 21 or 18.5 and a FILE argument exit 2; counts above 1023 and a difference of 5 exit 1, while 6 passes |
| `pfd_line_known` | A drawn PFD and pump of 100 uA with 0.5 fC a cycle: ten points, gain 100 uA, offset 0.5 fC, zero at -5 ps, no dead zone, reset 40 ps |
| `pfd_offset_sign` | -0.3 fC at 60 uA puts the zero at +5 ps |
| `pfd_deadzone_known` | No current within 5 ps of zero gives a dead zone of 12 ps (from -6 to 6 ps) and a least slope of 0 |
| `pfd_swapped_inputs`, `pfd_short_record` | REF and DIV swapped, eleven cycles asked of ten and a line with no points refused |
| `cli_pfd_file` | The same through the command, and a missing vector refused |

The file `tests/cases/measure_ngspice_clock.txt` is the output of `measure_ngspice_clock.cir` in the same folder. The files `measure_garbled.txt`, `measure_truncated.txt`, `measure_ragged.txt` and `measure_noheader.txt` are cut from it.

# bobriq-model

## 7. Design

`bobriq-model` is an event-driven C++17 model of the closed loop around the calibration logic. The logic is the real RTL (`rtl/*.sv`, top `bobriq_ctrl`), verilated by CMake, so the model needs Verilator 5 on PATH and the configure step stops when it is missing. The analog side comes from a characterisation file made by block simulations at one corner (Section 10). When `rtl/bobriq_ctrl.sv` is absent the analog library and its tests are still built, but `bobriq-model` is not, and the test `loop.logic_present` fails.

The code is split by block, as listed in the table below.

| File | Contents |
|---|---|
| `loop/characterisation.*` | Reader of the characterisation file |
| `loop/curve.*` | Monotone cubic and piecewise linear tables |
| `loop/filter.*` | Filter equations and their exact step |
| `loop/oscillator.*` | f(vctrl) and its local slope for each band |
| `loop/pfd_pump.*` | PFD state and pump currents |
| `loop/divider.hpp` | Divider marks in ring phase |
| `loop/loop_sim.*` | Event loop around the Verilated logic (`LoopSim`) |
| `loop/linear_loop.*` | Linear loop at a lock point |
| `loop/main.cpp` | The commands |
| `logic/calibration.*` | The calibration rules (section 12), shared with `bobriq-measure codes` |
| `logic/package_header.cmake` | Writes `bobriq_constants.hpp` from `rtl/bobriq_pkg.sv` at build time |
| `logic/public.vlt` | Verilator configuration that keeps the sequencer's counts readable |
| `logic/logic_bench.*` | The logic bench (section 13) |

## 8. Event model

The filter has the pump node v1 (C1), the node v2 behind R2 (C2) and vctrl v3 (C3 with the ring's load Cv of the band in use), with pump current I into v1:

```
C1 dv1/dt      = I - (v1 - v2)/R2 - (v1 - v3)/R3
C2 dv2/dt      = (v1 - v2)/R2
(C3 + Cv) dv3/dt = (v1 - v3)/R3
dphi/dt        = f(v0) + K(v0) (v3 - v0)
```

Between two events I is constant, Cv is taken at the interval's starting vctrl v0, and the ring phase phi (in cycles) follows the band's curve linearised at v0 with K its local slope. The four states and a constant are advanced together by the matrix exponential of this linear system (scaling and squaring with a 16-term Taylor series), which is exact for the linearised ring. Events are the clk_ref edges, the delayed clk_div and clk_tap edges and the end of the PFD reset pulse. Divider marks are phase thresholds, and their crossing times are solved by a bracketed Newton iteration on the same closed form.

The blocks are modelled as follows.

| Block | Model |
|---|---|
| Reference | clk_ref rises at (k + 1/2)/fref from construction and falls at k/fref. `run()` stops on a falling edge. |
| PFD | UP set by the reference edge, DN by the clk_div edge, both cleared `pfd_reset_s` after the later one |
| Pump | Iup(trim, v1) while UP and Idn(trim, v1) out while DN, taken at the pump node at each interval start, off while cp_en is low. Linear between table points. Beyond the table each current falls linearly to zero at the rail that it drives toward. |
| PFD and pump transfer | At each reset the pair's charge is made up on C1 to the measured line Q = offset + gain x phase, phase = DIV - REF of the pair held within the line's span, so within the span the loop sees the measured offset and gain and beyond it the pump's timed slope. The line is taken at the trim in use and the pump node voltage: the lines of the nearest measured trim (the lower on a tie), linear in vctrl between them and held beyond, with offset and gain scaled by Icp(trim)/Icp(measured trim) at that voltage |
| Ring | Monotone cubic (Fritsch-Carlson) through each band's points, Kvco its local slope. Beyond the characterised vctrl the end slope is held, with a floor of 1 MHz. |
| Divider | N = 16 + ratio_p is loaded at each output cycle. clk_div is high for the first N/2 ring cycles and rises `div_delay_s` after its mark. clk_tap rises every N/2 ring cycles (fvco/8 at N = 16) and `tap_delay_s` after its mark. |
| Preset | While preset_en is high, each capacitor node is pulled to preset_code/64 of vdd through a switch of conductance C/tau, with each node's own tau from `preset_tau_s`, measured on the preset transient |
| Logic | Evaluated at every clock edge. Band, trim, ratio, preset and cp_en take effect at once. Construction resets the logic and releases it at time zero. |

A band that the file leaves out is not part of the model, and a run stops with an error when the ring runs in one. The model bench therefore writes every band that the logic can enter (Section 10).

`Plant` deviations scale every band's frequency (`ring_scale`), scale f(vctrl) about its value at mid vctrl (`kvco_scale`), or hold the ring at `stuck_hz`. A register write is applied on the next rising clk_ref edge, one write per edge. Note that the logic synchronises its reset release, so a write in the first two cycles after release is lost.

## 9. Commands

The linear loop at a lock point is

```
L(s) = Icp Kvco Z(s) exp(-s T/2) / (N s)
Z(s) = 1 / (s B(s) (1 + s R3 C3'))
B(s) = C1 + C2/(1 + s R2 C2) + C3'/(1 + s R3 C3'),   C3' = C3 + Cv(band, vlock)
```

with T the reference period, vlock the vctrl at which the band's curve gives N fref, Kvco the local slope there and Icp the phase detector's gain, the slope of the measured PFD and pump transfer at the logic's trim and vlock (below the pump's current by the charge that the PFD's edges lose). Bandwidth is the frequency of unit |L|, and the phase margin is taken there. The closed-loop -3 dB bandwidth and peaking are those of L/(1 + L).

The commands print `name = number` lines and exit non-zero on any error, a missing or garbled characterisation file included. Their main figures are given in the table below.

| Command | Runs | Figures |
|---|---|---|
| `sweep CHAR` | For N = 16 to 20, every characterised band that holds N fref inside the window (0.15 V to vdd - 0.15 V), held by BAND bit 7 while the logic trims it. Then for every pair of ratios, the logic's own cold start at the first and a RATIO write of the second once locked. Every run is settled 500 cycles after lock before its loop is taken. | `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg`, `bw3db_min_mhz`, `bw3db_max_mhz`, `peaking_max_db`, band, ratio, trim and vctrl of the extreme loops (`pm_min_band` and so on), `loops`, `ratio_writes_kept_band`, `lock_vctrl_error_max_mv`, `unlocked`, `lock_lost_after_lock` |
| `coldstart CHAR [--trace FILE] [--ratio N]` | Reset for 4 cycles, RATIO written on the 50th clk_ref edge after release, time from release to the lock flag, for each ratio or the one given, and the band-moved starts below. The slowest plain run's trace goes to FILE, one line a rising clk_ref edge after release: time from release, band, trim, vctrl and lock. | `coldstart_nN_us`, `coldstart_plain_us`, `coldstart_band_move_us`, `band_move_cases`, `coldstart_us` (the larger of the plain and band-moved figures) |
| `step CHAR phase\|ratio --band B --ratio N --trace FILE [--cycles K]` | Band B held by BAND bit 7 at N, locked and settled 1500 cycles, then ten cycles in lock and either every REF edge 20 ps later or a RATIO write of N + 1, followed for K cycles (120 by default). FILE gets one line a cycle: cycle, DIV - REF (ps), vctrl, trim, ratio and lock. | `step_band`, `step_trim`, `step_vctrl_v`, `step_cycle` (first edge of the step), `step_lock_lost` |
| `logic CHAR` | `run_logic_bench` of `model/logic` | `failures`, `cases` |

`sweep` exits non-zero when a run does not lock or loses lock, since its extremes would then be incomplete, and when a loop locks outside the window (`lock_outside_window`), which it names on stderr. It lists every loop on stderr with its band, ratio, trim, lock vctrl, Kvco, Icp, bandwidth and margin, and how it was reached.

When each band reaches half-way to its neighbours inside the window, as the frequency plan requires, the band move of step 3 never happens on its own. `coldstart` therefore forces it with a `Plant`: `kvco_scale` of 0.5, 0.35 and 0.25 with `ring_scale` from 0.900 to 1.100 in steps of 0.0025, at N = 18 or the ratio given. A run counts when the band changes on leaving the 0.75 vdd count and the loop then locks inside the window, and the slowest such run gives `coldstart_band_move_us`. When no plant of the scan moves the band, `band_move_cases` is 0, neither `coldstart_band_move_us` nor `coldstart_us` is printed, and the command fails, since the cold start would then leave out the slower path.

## 10. Characterisation file

The file is plain text with one record a line, `#` starting a comment and SI units named in each key. An unknown key, a short or long line, a non-number, a repeated single record or a missing record is an error. The records are listed in the table below.

| Record | Fields | Rule |
|---|---|---|
| `corner` | name | required |
| `vdd_v`, `fref_hz` | value | required |
| `filter` | C1_F R2_ohm C2_F R3_ohm C3_F | required, one line |
| `ring` | BAND VCTRL_V F_HZ LOAD_F | 5 or more a band, vctrl and frequency ascending, load on vctrl positive |
| `pump` | TRIM VCTRL_V IUP_A IDN_A | every trim 0 to 15 at 3 or more vctrl |
| `pfd` | TRIM VCTRL_V OFFSET_C GAIN_A SPAN_S | 1 or more, one a trim and vctrl, gain positive |
| `pfd_point` | TRIM VCTRL_V PHASE_S CHARGE_C | optional, the measured transfers, phase ascending within each |
| `pfd_reset_s`, `div_delay_s`, `tap_delay_s` | value | required |
| `preset_tau_s` | TAU_C1_S TAU_C2_S TAU_VCTRL_S | required |

The model bench (`benches/model.sh`) takes each ring point and its load from the fitted loop's own ring deck, `benches/ring/point.sp`, at the loop runs' 4 ps step with the top's wire loads. A band gets points at 0.15 V, vdd k/8 for k = 2 to 6 and vdd - 0.15 V. The bands written are every band that the calibration's search tries for targets every 20 MHz from 4.0/1.03 to 5.0 x 1.03 GHz, and for each target the band found with one band below and two above it, which covers the neighbour count and the band move of step 3. The agree bench writes band 8, which the logic holds out of reset, and the two bands around its target, and `make char` writes all 16 bands for the logic bench.

## 11. Loop model tests

The cases of `loop_tests` are listed in the table below. The expected figures of the margin and phase-step cases come from `model/tests/loop_expected.py`, which solves the loop with mpmath by nodal analysis and a sampled linear loop, apart from the model's own code. `tests/cases/loop_round.char` holds round numbers typed for these tests and stands for no corner.

| Case | Known answer |
|---|---|
| `filter_charge` | 150 uA for 3.7 ns adds exactly I dt of charge, and a negative current lowers v1 |
| `filter_two_node` | R3 open: v1 = 0.206250 V and v2 = 3.024 mV after 100 uA for 3 ns from zero |
| `filter_preset` | Every node at 0.525 + (0.10 - 0.525) e^-8 V after 32 ns of preset |
| `filter_preset_per_node` | R2 and R3 open, taus of 2, 4 and 8 ns: each node at 0.5 - 0.4 e^(-8 ns/tau) V after 8 ns |
| `margin_plan_loop` | The plan's filter at 150 uA x 90 MHz/V with the 2 ns delay: 7.6423 MHz, 59.700 deg, -3 dB at 13.356 MHz, 1.297 dB peaking |
| `margin_without_delay` | The same without the delay: 65.203 deg |
| `margin_high_gain` | The same at 1.3 times gain: 9.7492 MHz, 56.488 deg |
| `margin_known_n16` | The as-built filter with 77 fF of ring load on C3, 104.5 uA and 2.47 GHz/V at N = 16: 9.0230 MHz, 57.865 deg, -3 dB at 16.530 MHz, 1.181 dB peaking. Without the 1/N of the open loop the case fails. |
| `margin_known_n20` | The same with 50.6 fF, 90.96 uA and 2.9252 GHz/V at N = 20: 7.5625 MHz, 61.170 deg, -3 dB at 12.828 MHz, 1.273 dB peaking |
| `extremes_both_orders` | Smallest and largest of three figures in both orders |
| `pump_tables` | Table points and interpolation at trims 0 and 8, no up current at vdd and no down current at ground |
| `pfd_swapped_edges` | +5 fC with REF 50 ps ahead, -5 fC with the edges swapped, 0.4 fC from 10 uA mismatch over 40 ps |
| `pfd_transfer_nearest` | Lines at trim 4 (0.2 and 0.5 V) and 12: midway in vctrl, held below and above, trims 5 and 11 scaled by the pump's current with the zero kept, a tie to the lower trim |
| `pfd_correction_span` | Timed pair charge plus the correction gives 198 uA x phase from -15 to 19 ps, and the timed slope beyond the 20 ps span |
| `curve_local_slope` | Exact slope and held end slope of a straight table; slope 6 at x = 3 of x^2, against a secant of 5 |
| `oscillator_plant` | Ring scale, slope scale about mid, stuck ring, the load on vctrl between points and beyond them, and a left-out band refused with the bands held named |
| `divider_tap_eighth` | clk_tap every 8 ring cycles at N = 16, the new N loaded at the cycle end |
| `char_reads_round`, `char_faults` | The test file read back; a missing file, a garbled number, unknown key, short and long lines, missing records, a short band, a ring line without its load or with a zero load, a `varactor_f` line, a falling or repeated PFD line, a PFD point out of order and a short preset line refused |
| `sim_locks` | Band 8 and trim 8 held at N = 18: lock, vctrl within 0.5 mV of 0.33987 V, static phase under 2 ps |
| `sim_phase_step` | A 10 ps reference step follows the sampled linear loop within 0.15 ps over 120 cycles |
| `sim_pfd_offset` | 1 fC of offset moves the lock by -1 fC / 198 uA = -5.05 ps |
| `sim_pfd_gain` | 2 fC of offset over a gain of 150 uA moves the lock by -13.33 ps, not the -10.1 ps of the pump's 198 uA |
| `sim_step_phase` | Band 8 held at N = 18, counts 271 and 307, so trim 14 (x = 27.49); the first stepped edge 20 ps later |
| `sim_step_ratio`, `sim_step_both` | Band 7 held, where 4.75 GHz lies in the middle half (counts 286 and 322, e = 0, d = 36), so the RATIO write from 18 to 19 keeps the band: DIV one ring cycle (222.2 ps) later on the first period at 19, lock again and vctrl raised by more than 0.1 V |
| `sim_coldstart_trace` | Cold start at N = 18: one trace line a rising edge at (k + 1/2) x 4 ns from release, lock on the last line only, half a period before the printed time, presets at 0.50, 0.25 and 0.75 of vdd, bands 8, 12, 10, 9 and 8, counts 272 and 307, so the final preset at code 31 (0.3390625 V) and trim 15, and vctrl at lock within 1 mV of 0.33987 V |
| `sim_band_left_out` | With band 12 taken out of the file, the cold start at N = 18 stops with an error naming band 12 when the search tries it |
| `sim_sweep_outside_window` | Band 9 bent flat below 0.175 V, so that the logic's line puts N = 17 inside the window while the ring locks at 0.1414 V: `sweep` exits 1 with `lock_outside_window = 3` and names each lock |
| `sim_cli_faults` | The commands fail on a missing or garbled file and on an unknown command |

## 12. Calibration rules

The rules of the calibration logic are written once more in C++ (`logic/calibration.*`), for `bobriq-measure codes` and the logic bench. Their constants are not typed here: CMake turns every `localparam` line of `rtl/bobriq_pkg.sv` into a C++ constant of `bobriq_constants.hpp` at build time, and the build stops on a line that is not a plain integer expression. The logic's own testbenches check the serial hardware against the same rules written in SystemVerilog (`tb/calib_rules_pkg.sv`).

The rules are given in the table below, with d = high - low and e = 2T - low - high from the 128-cycle counts at 0.25 and 0.75 of vdd, and T = 16 N. Rounding takes halves away from zero.

| Rule | Definition | Constants |
|---|---|---|
| Trim | clamp(round(TRIM_NUMERATOR N / (TRIM_DENOMINATOR d)) - PUMP_BASE, 0, 15), 15 for d = 0 | TRIM_NUMERATOR = 112 TARGET_GAIN, TRIM_DENOMINATOR = 5 PUMP_UNIT_NA, PUMP_BASE = 13 |
| Preset code | clamp(32 + round(16 e / d), 14, 50), 32 for e = 0 and the clamp on the side of e for d = 0 | PRESET_MID, PRESET_GAIN, PRESET_MIN, PRESET_MAX |
| Band reaches the target | 7 \|e\| + 45 <= 8 d | LINE_ERROR_WEIGHT, LINE_MARGIN, WINDOW_SPAN_WEIGHT |
| RATIO write keeps the band | 7 \|e\| <= 4 d | LINE_ERROR_WEIGHT, MIDDLE_SPAN_WEIGHT |

TARGET_GAIN (Icp Kvco / N in A Hz/V, 13,500) and PUMP_UNIT_NA (the pump's unit current in nA, 5,500) are the two values to retune. The factor 112/5 is 0.35 V between the count points over 15.625 MHz a count, in nA.

## 13. Logic bench

`bobriq-model logic CHAR` runs the cases below around the Verilated logic and prints one line a check and `failures` and `cases`. The bench reads the sequencer's stored counts through `LoopSim::logic_counts()`, so the trim and the preset code are held exactly to the rules of section 12 on the logic's own counts. The trim is also held to the rule on the ring's counts from the characterisation, where it may take either value at a rounding boundary, since a window reads the floor of its count or the count above it. The cases are listed in the table below.

| Case | Checks |
|---|---|
| `cold_start_ratio_16` to `_20` | Lock within 3 us of reset release, the final preset at the rule's code for exactly 12 cycles after the 0.75 vdd count's code 48, opening to code 0 as the pump turns on with vctrl at the code, lock held for 400 cycles, band holding the target, vctrl in the window and the exact trim |
| `loss_of_lock` | Ring scaled out of the band in lock: lock drops, step 1 restarts, relock within 3 us, one restart, exact trim |
| `target_outside_every_band` | Calibration failed within 3 us, no lock, no restart |
| `band_boundary` | Target 1 % below a band's reach: the logic ends in a band that holds it |
| `difference_of_5_counts` | Calibration failed |
| `ratio_write_in_lock_middle_half` | RATIO written with the new lock voltage in the middle half: band kept, no restart, no recalibration and no preset, trim from the stored difference at the new N |
| `ratio_write_in_lock_below_middle_half`, `_above_middle_half` | RATIO written with the new lock voltage between a middle-half edge and a count point: recalibrated |
| `ratio_write_in_lock_beyond_count_points` | RATIO written beyond a count point: recalibrated, seen once on the outputs and not counted as a restart |
| `ring_offset_plus_1_percent`, `_minus_1_percent` | Lock never held past a slip, in lock at the end |
| `ring_stuck_half_percent_fast` | Calibration failed after at most three restarts, and the sequence stays stopped |
| `four_losses_close_together`, `_far_apart` | The fourth loss ends in calibration failed only when the losses fall within 4096 locked cycles |
| `ratio_write_before_lock` | A second write during step 3 restarts at once as a fresh start, not counted as a restart |
| `band_moved_in_step_3` | The band moves one step, one count at mid, then the final preset at the rule's code after code 32, lock within 3 us |
| `ratio_refused` | RATIO of 21, 15, 0 and 146 refused, old ratio and lock kept |
| `band_and_trim_held` | Written band and trim used with no search, the preset at code 32 until the pump turns on |
| `held_band_preset_clamped_low`, `_high` | A held band whose line misses the target far below or above: the final preset at code 14 or 50 |

The RATIO-write cases find their start from the ring's counts, scaling the ring in steps of 0.25 % and trying the locked ratio, the band and the new ratio, until the logic's own counts put the new target in the case's zone.
