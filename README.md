# BOBRIQ

BOBRIQ is the quadrature transmit clock of a forwarded-clock die-to-die link at 16 to 20 Gb/s per lane, quarter rate. It is an integer-N charge-pump PLL that makes the four clocks I, Q, IB and QB at 4.0 to 5.0 GHz from a 250 MHz reference, with a ratio N of 16 to 20. Its oscillator is a four-stage pseudo-differential inverter ring, tuned by a 16-band switched-capacitor bank on every node and a MOS capacitor on the control voltage. Every analog block is a hand-written SPICE subcircuit on the ASAP7 predictive FinFET models at 0.7 V ±5% and −40 to 125 °C, and the design is pre-layout.

## Block diagram

```
 ref_in ─► refbuf ─► pfd ─► cp ─► lf ──────────── vctrl ──► vco ─► outbuf ─► clk_i clk_q clk_ib clk_qb
                      ▲      ▲ trim  ▲ preset                ▲ band   │ tap
                      │      │       │                       │        ▼
                      └──────┼───────┼────── div ◄──── divbuf ◄───────┘
                             │       │       ▲ ratio   └─► tap8 (fvco/8)
            bias ─► cp, vco header
```

## Results

RESULTS_TABLE

## Use

Two commands set up and test a fresh machine. The first runs the main job, which is the ring bench and the closed transistor loop at the typical corner with N = 20, and draws the plots in doc/plots. The second runs every test of the project and is the command that CI runs.

```
make plots
make check
```

The project needs the tools below. ngspice must be version 45 or newer, with the BSIM-CMG OSDI model of the kit.

| Tool | Used for |
|---|---|
| signoff | The project's sign-off. `signoff run signoff/bobriq.toml` runs every bench at the typical, slow and fast corners and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 | Every circuit simulation |
| cmake, g++ | The measurement tool in model/ |
| python3 with matplotlib | The plots (installed into build/venv by `make plots`) |

Each bench also runs alone at one corner, for example `make ring CORNER=ss` or `make loop CORNER=tt N=20`.

## Sign-off

.ci/run builds the measurement tool, runs `make check`, runs `signoff run signoff/bobriq.toml` whole and prints signoff/pending, the list of rows that are not met yet or not built yet, each with its reason. The locked limits are in signoff/bobriq.limits.toml, a copy that is never edited.

## Layout

| Folder | Contents |
|---|---|
| spice/ | One block a file, as hand-written subcircuits |
| benches/ | Bench scripts and decks; benches/behavioural holds the behavioural ring, divider, PFD and pump |
| model/ | The C++17 measurement code and its tests |
| signoff/ | The sign-off configuration, the locked limits copy and the pending list |
| doc/ | The datasheet, the design review, design failures and plots |
| tests/cases | Test inputs written by the project |
