# BOBRIQ

BOBRIQ is the quadrature transmit clock of a forwarded-clock die-to-die link at 16 to 20 Gb/s per lane, quarter rate. It is an integer-N charge-pump PLL that makes the four clocks I, Q, IB and QB at 4.0 to 5.0 GHz from a 250 MHz reference, with a ratio N of 16 to 20. Its oscillator is a four-stage pseudo-differential inverter ring, tuned by a 16-band switched-capacitor bank on every node and by MOS capacitors on the control voltage whose tuning curve is flat over the middle half of the control window. SystemVerilog logic on the reference clock searches the band, trims the pump current from a two-point frequency count, presets the loop filter to the lock voltage that the two counts predict, and watches lock. A CTAT leg in the bias holds the pump current times the filter resistor flat over temperature, so the trim sets the loop gain. Every analog block is a hand-written SPICE subcircuit on the ASAP7 predictive FinFET models at 0.7 V ±5% and −40 to 125 °C, and the analog design is pre-layout, while the logic is placed and routed by the stock OpenROAD flow. A C++17 event-driven model of the loop around the Verilated logic gives the bandwidth, phase margin and cold start.

## Block diagram

```
 ref_in ─► refbuf ─► pfd ─► cp ─► lf ──────────── vctrl ──► vco ─► outbuf ─► clk_i clk_q clk_ib clk_qb
                      ▲      ▲ trim  ▲ preset                ▲ band   │ tap
                      │      │       │                       │        ▼
                      └──────┼───────┼────── div ◄──── divbuf ◄───────┘
                             │       │       ▲ ratio   └─► tap8 (fvco/8)
            bias ─► cp, vco header   │       │
                                     │       │
         ctrl (rtl/, on clk_ref) ────┴───────┴──► band, trim, ratio, preset, cp_en, lock
```

## Results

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

The agree_phase_settle row holds the model to the fitted loop, and against the whole transistor loop it is missed at ss (46.5 %) and ff (37.3 %) (datasheet section 6). The bandwidth and phase-margin figures hold for a calibration made at the present temperature (datasheet section 4).

The table is generated by doc/results.py from the output folder of a whole sign-off run. The CPU time of each bench is in the datasheet (doc/datasheet.md), with the design, ports and open items.

The plots are in doc/plots. The tuning curves of all 16 bands and the lock transient of run 1 at tt were drawn by doc/plots/make_plots.py from the ring and loop benches of the run above, the corrections of a 20 ps reference step by the whole transistor loop and the fitted loop at N = 18 by the same script from its agree bench, and the phase noise by source at tt and ff (an estimate) by doc/plots/noise_plots.py from its model bench. The model's cold start at tt and N = 20 was drawn by doc/plots/coldstart_plot.py on that run's tt characterisation. `make datasheet` redraws all of these with the tables. The agree bench's steps at tt were drawn by doc/plots/step_plot.py from the agree bench's separate phase and ratio step runs at tt at commit 2ec22c4 (datasheet section 6).

## Use

Two commands set up and test a fresh machine. The first runs the main job, which is the ring bench and the loop bench at the typical corner with N = 20, and draws the plots in doc/plots. The two benches run side by side, the ring bench with four tuning points at a time and the loop bench with two simulations at a time, so the job uses six cores. The loop bench sets its length. Run in a fresh clone of commit 65b67c0 with an empty HOME on the 8-core machine with no other run, `make plots` took 5.0 minutes from its start to its last plot, with the model build and the plotting environment's install, and the ring bench took 204 CPU-s and the loop bench 381 CPU-s. It ended with status 0, and every row of the two benches was met. The loop bench has changed since that run (run 1 now starts from the logic's preset and runs until it has settled, 478 CPU-s at tt in the CI run above), and the main job has not been run again on it. A line is printed as each ngspice run ends, with the CPU time of its process as last read from /proc, which can fall short by the CPU time of a fifth of a second. The process table is read once a second, so a run shorter than that could go unseen, and every run of the two benches takes longer. At the end each bench's own cpu_s is printed, the CPU time of all of its processes. A row that misses its limit is printed with its figure, and the plots are still drawn, so the job ends with status 0 while a row stays open. The job ends with a non-zero status when a bench run fails, when a row is not measured, or when a figure that the plots need is missing from a run. The second command runs every test of the project and is the command that CI runs.

```
make plots
make check
```

The project needs the tools below. ngspice must be version 45 or newer, with the BSIM-CMG OSDI model of the kit.

| Tool | Used for |
|---|---|
| signoff | The project's sign-off. `signoff run signoff/bobriq.toml` runs every bench at the typical, slow and fast corners and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 | Every circuit simulation |
| cmake, g++ | The measurement tool and the loop model in model/ |
| Verilator 5 | The logic inside the loop model |
| Icarus Verilog | The logic's reset test |
| Yosys with read_slang | The logic's latch check |
| python3 with matplotlib | The plots (installed into build/venv by `make plots`) |
| OpenROAD flow scripts ($FLOW_HOME) with Yosys, OpenROAD and KLayout | The logic's layout on the asap7 platform (`make flow`) |

Each bench also runs alone at one corner, for example `make ring CORNER=ss` or `make loop CORNER=tt N=20`. `make flow` runs the flow bench, which takes the logic through the OpenROAD flow and times its routed layout, and draws that layout to doc/plots/layout.png. The longer runs below are make targets outside the sign-off run, and their results are recorded in the datasheet.

| Target | Run |
|---|---|
| `make loop CORNER=tt N=20 FULL=1` | The whole transistor loop settling from 200 ps of phase error over 500 ns, about an hour of CPU at one corner |
| `make step CORNER=tt N=18 STEP=phase` | One step of the agree bench (`STEP=ratio` for the ratio step from N to N + 1), with its plot of model and fitted loop on one axis |
| `make step CORNER=tt N=18 FULL=1 JOBS=3` | The agree bench with both steps, and the whole transistor loop through each from the tie's start less a whole unstepped twin, with both plots of model, fitted loop and whole loop, about 5,200 CPU-s at tt (datasheet section 6) |
| `make wireload CORNER=tt` | Every corner bench again with the wire loads doubled, and a table of each row's figure and margin at both loads (`BASE=` names the values.csv of a whole run for the nominal figures) |
| `make pfd CORNER=tt` | The PFD reset testbench, with REF and DIV aligned, each through its own refbuf, and the pump at trim 8, the filter and the logic inputs as load, 24.6 to 35.8 CPU-s a corner at commits fd1c7ed and fb28b7e. It prints the time for which UP and DN are both high (both_high_ps), the width of the reset pulse (rst_ps) and the lead of UP over DN (up_lead_ps). |
| `make ring-starts CORNER=tt` | The ring bench with every start case on each of the 30 mismatch seeds, 2,516 CPU-s at tt and 2,969 at ff in the runs of datasheet section 5 |
| `make coldstart CORNER=tt N=20` | The model's cold start from reset release at one ratio, with its plot of band, trim, vctrl and lock in doc/plots. The characterisation is the corner's model.char of the whole run in build/signoff/bobriq, or else tests/cases/model_CORNER.char. |
| `make datasheet RUN="..."` | The README and datasheet tables and the plots of tuning, lock, step correction, phase noise and cold start redrawn from the whole run in build/signoff/bobriq, whose description RUN gives. FULL_TT, FULL_SS and FULL_FF name the folders of the whole-transistor loop runs, and FULL_TT_RUN and so on their descriptions. |
| `make crossings JOBS=4` | The ring, divider, pump, preset and model benches at slow-cold, fast-hot-low-supply and both crossings of passives against transistors, 2,928 CPU-s in the run at commit 5899ccf (datasheet section 12), with a table of every row in build/crossings/table.md |

## Sign-off

.ci/run installs Verilator and Icarus, checks for the rest of the tools, builds the measurement tool and the model, runs `make check`, runs `signoff run signoff/bobriq.toml` whole and prints signoff/pending, the list of rows that are not met yet or not built yet, each with its reason. The locked limits are in signoff/bobriq.limits.toml, a copy that is never edited. Four planted faults (tests/faults) show that the sign-off catches a slip in the divider, the pump, the lock detector and the logic's flow, and every sign-off run, CI's included, runs all four (datasheet section 14). The clean-clone CI run of 2026-12-22 at commit 6259e5d ended SIGNOFF PASS, with all four faults caught, in 10,847 CPU-s against the 12,000 that the sign-off run may take, and about 39 minutes of wall time on 8 cores (datasheet sections 9 and 15). Its agree_phase_settle row compares the model with the fitted loop, whose ring and divider are behavioural. Against the whole transistor loop, in the make step FULL=1 runs at commit 6aaa227, the model's phase settling is 46.5 % apart at ss and 37.3 % at ff, so the specification's 20 % is missed there. That row and the missed stretch row logic_power stand in signoff/pending. The clean-clone CI run at commit bf2f015, on the same benches, gave every figure to the digit in 17,231 CPU-s, over the 12,000, on a machine that ran them more slowly (datasheet section 9), and that miss stands in signoff/pending too.

## Layout

| Folder | Contents |
|---|---|
| spice/ | The SPICE subcircuits, one block a file |
| benches/ | Bench scripts and decks; benches/behavioural holds the behavioural ring, divider, PFD and pump |
| rtl/ | The calibration and lock logic, one SystemVerilog module a file |
| tb/ | The Icarus reset and sequencer testbenches and the Yosys latch check |
| flow/ | The logic's OpenROAD flow: its script, settings, SDC and repair hook |
| model/ | The C++17 measurement code, the loop model and their tests |
| signoff/ | The sign-off configuration, the locked limits copy and the pending list |
| doc/ | The datasheet, the design review, the failure notes, and the plots with the scripts that draw them and run the main job |
| tests/cases | Test inputs written by the project, among them the tt characterisation of the logic bench |
| tests/faults | The planted faults, one patch each |
