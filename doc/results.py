#!/usr/bin/env python3
# =============================================================================
# results.py    Result tables for README and datasheet from a run
# =============================================================================
"""usage: results.py RUN_DIR RUN_NAME [--full CORNER=DIR NAME]... [--bench BENCH=DIR NAME]... FILE...

RUN_DIR is the signoff output folder of a whole run (build/signoff/bobriq).
Each FILE has its tables rewritten between a marker line
'<!-- results: TABLE -->' and '<!-- end -->', for the tables named in TABLES.
--full names the folder and run of a whole-transistor loop run at a corner
(make loop FULL=1). --bench takes a bench's figure table from another folder
and run, for a bench that the whole run does not run.
"""

import csv
import json
import re
import subprocess
import sys
from pathlib import Path

SIGNOFF = Path(__file__).resolve().parents[1] / "signoff"
LIMITS = SIGNOFF / "bobriq.limits.toml"
CONFIG = SIGNOFF / "bobriq.toml"
MEASURE = SIGNOFF.parent / "build" / "model" / "bobriq-measure"
VALUE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
CORNERS = ("tt", "ss", "ff")


def fail(message):
    sys.exit(f"results: {message}")


# ---- limits ------------------------------------------------------------------
# The locked rows come first, then the project's own rows from the
# configuration, in file order.
def limits():
    rows = spec_rows(LIMITS)
    rows.update(spec_rows(CONFIG))
    return rows


def spec_rows(path):
    rows, row = {}, None
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("["):
            row = {} if line == "[[spec]]" else None
            continue
        match = re.match(r'(\w+)\s*=\s*(.+)$', line)
        if row is None or not match:
            continue
        key, value = match.groups()
        row[key] = value.strip().strip('"')
        if key == "name":
            rows[row["name"]] = row
    return rows


def corner_vdd(corner):
    blocks = re.split(r"^\[\[corner\]\]", LIMITS.read_text(), flags=re.M)[1:]
    for block in blocks:
        if re.search(rf'^name\s*=\s*"{corner}"', block, re.M):
            return float(re.search(r"^vdd\s*=\s*([0-9.]+)", block, re.M).group(1))
    fail(f"no corner {corner} in {LIMITS}")


def row_corners(row):
    return re.findall(r'"(\w+)"', row["corners"]) if "corners" in row else CORNERS


def margin(row, values):
    """Least distance to the limit over the measured corners, negative for a miss."""
    distances = []
    for value in values:
        if "min" in row:
            distances.append(value - float(row["min"]))
        if "max" in row:
            distances.append(float(row["max"]) - value)
    return f"{min(distances):.4g}" if distances else ""


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']}")
    if "max" in row:
        parts.append(f"≤ {row['max']}")
    return " ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


# ---- tables ------------------------------------------------------------------
def rows_table(run, name):
    values = run / "spec" / "values.csv"
    report = run / "report.json"
    if not values.is_file() or not report.is_file():
        fail(f"{run} holds no values.csv or report.json")
    items = json.loads(report.read_text())["checks"]["spec"]["items"]
    status = {item["name"]: "open (pending)" if item.get("pending") else item["status"] for item in items}
    found = {}
    with open(values, newline="") as stream:
        for entry in csv.DictReader(stream):
            found.setdefault(entry["row"], {})[entry["where"]] = float(entry["value"])

    # A row with one failed corner has no entry in values.csv, so its other
    # corners are read from the bench logs.
    for row_name, row in limits().items():
        bench, _, figure = row["figure"].partition(".")
        for corner in row_corners(row):
            printed = bench_figures(run / "spec" / bench / corner)
            if figure in printed and corner not in found.get(row_name, {}):
                found.setdefault(row_name, {})[corner] = float(printed[figure])
    lines = [f"The table below gives every row of the specification from {name}. The analog rows are from the schematic "
             "(no analog block is drawn), the flow rows and logic_power from the logic's routed layout, the logic rows from the "
             "logic's testbenches, and the jitter rows are estimates from simulated sensitivities and device noise. A blank cell is a corner that the run could not measure or a row with no bench "
             "yet, for the reason in signoff/pending, and n/a a corner at which the row is not taken. A figure of a row "
             "with a failed corner is read from its bench log. The margin is the least distance to the limit over the "
             "measured corners, in the row's unit, and negative for a miss.", "",
             "| Row | Limit | tt | ss | ff | Margin | Status |", "|---|---|---|---|---|---|---|"]
    for row_name, row in limits().items():
        cells = [f"{found[row_name][corner]:.4g}" if corner in found.get(row_name, {}) else
                 "" if corner in row_corners(row) else "n/a" for corner in CORNERS]
        stretch = row.get("stretch") == "true"
        verdict = status.get(row_name, "stretch, printed only" if stretch else "not run")
        least = margin(row, found.get(row_name, {}).values())
        lines.append(f"| {row_name} | {bound(row)} | " + " | ".join(cells) + f" | {least} | {verdict} |")
    return lines


def figures(log):
    if not log.is_file():
        return {}
    return dict(VALUE.match(line).groups() for line in log.read_text().splitlines() if VALUE.match(line))


# A command bench's figures are in its command.log, a deck's in its run.log.
def bench_figures(folder):
    return figures(folder / "command.log") or figures(folder / "run.log")


def benches_table(run, name):
    lines = [f"The table below gives the CPU time of each bench at each corner from {name}, the user and "
             "system time of every process that the bench ran and waited for.", "", "| Bench | tt (s) | ss (s) | ff (s) |", "|---|---|---|---|"]
    # A bench with no corners runs once and is printed under tt. Each planted
    # fault reruns its row's bench on a patched copy.
    folders = [(bench, run / "spec" / bench) for bench in benches()]
    folders += [(f"fault {fault.parents[2].name} ({fault.name})", fault)
                for fault in sorted((run / "faults").glob("*/run/spec/*")) if fault.parents[2].name != "clean-spec"]
    totals = dict.fromkeys(CORNERS, 0.0)
    for label, folder in folders:
        cells = [bench_figures(folder / corner).get("cpu_s", "") for corner in CORNERS]
        cells = [f"{float(cpu):.1f}" if cpu else "" for cpu in cells]
        for corner, cpu in zip(CORNERS, cells):
            if cpu:
                totals[corner] += float(cpu)
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("| total | " + " | ".join(f"{totals[corner]:.1f}" for corner in CORNERS) + " |")
    lines += ["", f"The whole run sums to {sum(totals.values()):.0f} CPU-s, the faults included."]
    return lines


def benches():
    names = re.findall(r'^\[\[bench\]\]\s*\nname\s*=\s*"(\w+)"', CONFIG.read_text(), re.M)
    if not names:
        fail(f"no bench found in {CONFIG}")
    return names


# ---- bench figures -------------------------------------------------------------
# Each table, named after its bench, lists figures that the bench prints beside
# its judged rows.
FIGURES = {
    "ring": ("the ring bench", [
        ("f_low_ghz", "Slowest band at the window bottom (GHz)"),
        ("f_high_ghz", "Fastest band at the window top (GHz)"),
        ("overlap_min_pct", "Least band overlap (% of step)"),
        ("slope_error_pct", "Worst local slope against the secant (%)"),
        ("half_slope_ratio", "Lower-half over upper-half mean slope"),
        ("kvco_mid_ghz_per_v", "Secant slope of the 5.0 GHz band (GHz/V)"),
        ("vctrl_load_ff", "Ring load on vctrl at mid window (fF)"),
        ("ring_supply_ua", "Ring supply current (uA)"),
        ("header_capacity_ma", "Header current with its mirror 3 sigma weak (mA)"),
        ("header_margin", "That current over the ring's supply current"),
        ("vctrl_5g_v", "vctrl for 5.0 GHz in that band (V)"),
        ("iq_error_deg", "Worst I/Q spacing error over the mismatch seeds (deg)"),
        ("iq_worst_seed", "Seed of the worst spacing error"),
        ("iq_nominal_deg", "I/Q spacing error without mismatch (deg)"),
        ("start_mismatch_failures", "Seeds that did not start from the latched state"),
    ]),
    "loop": ("the loop bench", [
        ("band_used", "Band"),
        ("count_low", "Count at 0.25 of vdd, 128 cycles"),
        ("count_high", "Count at 0.75 of vdd, 128 cycles"),
        ("trim_used", "Trim"),
        ("preset_code_used", "Preset code, 64ths of vdd"),
        ("kvco_local_ghz_per_v", "Local ring slope at lock (GHz/V)"),
        ("vctrl_lock_v", "Lock vctrl of the fitted ring (V)"),
        ("lock_pp_ps", "Run 1: edge error peak to peak, last ten cycles (ps)"),
        ("run1_settled_cycle", "Run 1: cycle at which three ten-cycle means agree within 0.5 ps"),
        ("run1_cycles", "Run 1: reference cycles run"),
        ("static_phase_ps", "Run 2: static phase error, 32 cycles after the pre-roll (ps)"),
        ("spur_dbc", "Run 2: reference spur, 32 Hann-windowed cycles (dBc)"),
        ("power_mw", "Run 2: supply power of the analog blocks, 32 cycles (mW)"),
        ("miscounts", "Run 2: miscounted divider periods"),
        ("run2_periods", "Run 2: divider periods checked"),
    ]),
    "model": ("the model bench", [
        ("bw_min_mhz", "Least open-loop bandwidth (MHz)"),
        ("bw_max_mhz", "Greatest open-loop bandwidth (MHz)"),
        ("pm_min_deg", "Least phase margin (deg)"),
        ("bw3db_min_mhz", "Least closed-loop -3 dB bandwidth (MHz)"),
        ("bw3db_max_mhz", "Greatest closed-loop -3 dB bandwidth (MHz)"),
        ("peaking_max_db", "Greatest closed-loop peaking (dB)"),
        ("coldstart_us", "Cold start, worse of the plain and band-moved starts (us)"),
        ("coldstart_plain_us", "Cold start, plain, worst ratio (us)"),
        ("coldstart_band_move_us", "Cold start with the band moved in step 3 (us)"),
        ("band_move_cases", "Band-moved starts found by the scan"),
        ("pfd_reset_ps", "PFD reset pulse (ps)"),
        ("pfd_deadzone_ps", "PFD and pump dead zone (ps)"),
        ("div_delay_ps", "Divider delay (ps)"),
    ]),
    "pump": ("the pump bench", [
        ("iu_ua", "Bias unit current at the corner (uA)"),
        ("iu_r_mv", "Unit current times R at the corner (mV)"),
        ("iu_r_cold_mv", "Unit current times R at -40 C (mV)"),
        ("iu_r_hot_mv", "Unit current times R at 125 C (mV)"),
        ("iu_r_temp_spread_pct", "Spread over -40 to 125 C (%)"),
        ("iu_r_dev_pct", "Largest distance from the typical value (%)"),
        ("icp_up0_ua", "Pump UP current at trim 0, mid window (uA)"),
        ("icp_dn0_ua", "Pump DN current at trim 0, mid window (uA)"),
        ("icp_up15_ua", "Pump UP current at trim 15, mid window (uA)"),
        ("icp_dn15_ua", "Pump DN current at trim 15, mid window (uA)"),
        ("trim_step_max_pct", "Largest step between adjacent trim codes (%)"),
        ("start_error_pct", "Unit current after a supply ramp against its operating point (%)"),
    ]),
    "preset": ("the preset bench", [
        ("preset_error_mv", "Worst preset error with the half step, after 12 cycles (mV)"),
        ("count_settle_mv", "Worst count preset error after 8 cycles (mV)"),
        ("static_error_mv", "Worst settled error over codes 14 to 50 (mV)"),
        ("idle_current_ua", "Supply current with the preset off (uA)"),
        ("leak_na", "Leakage into the filter in lock (nA)"),
    ]),
    "model_noise": ("the model bench's jitter estimate", [
        ("jitter_band", "Band at N = 20"),
        ("jitter_trim", "Trim at N = 20"),
        ("jitter_vctrl_v", "Lock vctrl (V)"),
        ("jitter_icp_ua", "Pump current at lock (uA)"),
        ("jitter_pfd_gain_ua", "Measured PFD and pump gain at lock, the loop's (uA)"),
        ("jitter_kvco_ghz_per_v", "Ring slope at lock (GHz/V)"),
        ("jitter_bw_mhz", "Open-loop bandwidth at that lock point (MHz)"),
        ("jitter_ring_ps", "Ring part (ps)"),
        ("jitter_pump_ps", "Pump part (ps)"),
        ("jitter_filter_ps", "Filter part (ps)"),
        ("jitter_refbuf_ps", "Reference buffer part (ps)"),
        ("jitter_pfd_ps", "PFD part (ps)"),
        ("jitter_divider_ps", "Divider part (ps)"),
        ("jitter_ps", "Random jitter estimate, 10 kHz to 125 MHz (ps)"),
        ("pn_1mhz_dbc", "Phase noise at 1 MHz in lock (dBc/Hz)"),
        ("ring_pn_1mhz_dbc", "Ring phase noise at 1 MHz (dBc/Hz)"),
        ("ring_fom_db", "Ring figure of merit (dB)"),
        ("ring_isf_rms", "ISF rms from the waveform"),
        ("ring_isf_rms_kicks", "ISF rms from the charge kicks"),
        ("ring_isf_dc", "ISF dc term from the waveform"),
        ("ring_pn_1mhz_waveform_dbc", "Ring phase noise at 1 MHz from the waveform (dBc/Hz)"),
        ("ring_pn_1mhz_kicks_dbc", "Ring phase noise at 1 MHz from the kicks (dBc/Hz)"),
        ("ring_pn_thermal_kicks_over_waveform", "Thermal term, kicks over waveform"),
        ("ring_pn_flicker_kicks_over_waveform", "Flicker term, kicks over waveform"),
        ("ring_pn_thermal_kicks_share", "Share of the thermal term taken from the kicks"),
        ("ring_pn_flicker_kicks_share", "Share of the flicker term taken from the kicks"),
        ("ring_flicker_corner_mhz", "Flicker corner (MHz)"),
        ("ring_power_mw", "Ring power (mW)"),
    ]),
    "flow": ("the flow bench (routed layout, OpenROAD flow, one run under tt)", [
        ("drc_errors", "Detailed-route DRC errors"),
        ("antenna_nets", "Nets that fail the antenna check"),
        ("violations", "Violations, the two counts above"),
        ("setup_slack_ns", "Worst setup slack, slow and fast, 5% derate (ns)"),
        ("hold_slack_ns", "Worst hold slack, slow and fast, 5% derate (ns)"),
        ("power_uw", "Power at typical, an estimate from set activity (uW)"),
        ("cpu_s", "Bench CPU time (s)"),
    ]),
    "agree": ("the agree bench", [
        ("band_used", "Preset band"),
        ("trim_used", "Trim before the RATIO write"),
        ("trim_after_ratio", "Trim after the RATIO write"),
        ("vctrl_model_v", "Lock vctrl, model (V)"),
        ("vctrl_fitted_v", "Lock vctrl, fitted loop (V)"),
        ("phase_peak_model_ps", "Phase step peak, model (ps)"),
        ("phase_peak_fitted_ps", "Phase step peak, fitted loop (ps)"),
        ("phase_settle_model_ns", "Phase step settling, model (ns)"),
        ("phase_settle_fitted_ns", "Phase step settling, fitted loop (ns)"),
        ("ratio_peak_model_ps", "Ratio step peak, model (ps)"),
        ("ratio_peak_fitted_ps", "Ratio step peak, fitted loop (ps)"),
        ("ratio_settle_model_ns", "Ratio step settling, model (ns)"),
        ("ratio_settle_fitted_ns", "Ratio step settling, fitted loop (ns)"),
        ("static_phase_model_ps", "Static phase error of the unstepped twin, model (ps)"),
        ("static_phase_fitted_ps", "Static phase error of the unstepped twin, fitted loop (ps)"),
        ("static_phase_diff_ps", "Their difference (ps)"),
        ("correction_err_pct", "Whole transistor loop's step correction against the fitted loop's (%)"),
        ("correction_worst_cycle", "Cycle after the step of the largest difference"),
        ("tie_miscounts", "Miscounted divider periods in the tie"),
    ]),
}


def figures_table(run, name, key):
    label, wanted = FIGURES[key]
    bench = key.split("_")[0]
    printed = {corner: bench_figures(run / "spec" / bench / corner) for corner in CORNERS}
    lines = [f"The table below gives figures of {label} from {name}. A blank cell is a figure that the "
             "bench did not print at that corner.", "",
             "| Figure | tt | ss | ff |", "|---|---|---|---|"]
    for figure, text in wanted:
        lines.append(f"| {text} | " + " | ".join(plain(printed[corner].get(figure, "")) for corner in CORNERS) + " |")
    return lines


# ngspice prints its own figures in exponent form, shown here to five digits.
def plain(value):
    return f"{float(value):.5g}" if "e" in value.lower() and re.fullmatch(r"[-+0-9.eE]+", value) else value


def full_table(runs):
    lines = ["The table below gives each whole-transistor loop run from 200 ps of phase error, one at each "
             "corner, with the run that made it. Every figure is from the schematic.", "",
             "| Corner | Run | Edge error pp, last ten cycles (ps) | Static phase (ps) | Run 1 from the same start (ps pp) |",
             "|---|---|---|---|---|"]
    for corner, (folder, name) in runs.items():
        bench = folder / "spec" / "loop" / corner
        if not bench.is_dir():
            fail(f"missing {bench} of the run '{name}'")
        printed = figures(bench / "command.log")
        if "full_lock_pp_ps" not in printed:
            printed.update(measure_full(bench))
        if "full_lock_pp_ps" not in printed:
            lines.append(f"| {corner} | {name} | stopped, see its log | | |")
            continue
        lines.append(f"| {corner} | {name} | {printed['full_lock_pp_ps']} | "
                     f"{printed.get('full_static_phase_ps', '')} | {printed.get('lock_pp_ps', '')} |")
    return lines


# A bench that stopped after its whole run had finished printed no full_
# figures, so they are measured here from the run's own waveform, as the bench
# would have measured them.
def measure_full(bench):
    wave = bench / "full.txt"
    vdd = corner_vdd(bench.name)
    if not wave.is_file() or not MEASURE.is_file():
        return {}
    result = subprocess.run([str(MEASURE), "lock", str(wave), "--ref", "v(clk_ref)", "--div", "v(clk_div)",
                             "--level", f"{vdd / 2:.4g}", "--period", "4n", "--cycles", "10"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        return {}
    return {f"full_{key}": value for key, value in
            (VALUE.match(line).groups() for line in result.stdout.splitlines() if VALUE.match(line))}


def rewrite(path, tables):
    text = path.read_text()
    for marker, lines in tables.items():
        pattern = re.compile(rf"(<!-- results: {marker} -->\n).*?(<!-- end -->)", re.S)
        if not pattern.search(text):
            continue
        text = pattern.sub(lambda match: match.group(1) + "\n".join(lines) + "\n" + match.group(2), text)
    path.write_text(text)


def main():
    if len(sys.argv) < 4:
        fail(__doc__.strip().splitlines()[0])
    run, name = Path(sys.argv[1]), sys.argv[2]
    rest, full, other = sys.argv[3:], {}, {}
    while rest and rest[0] in ("--full", "--bench"):
        if len(rest) < 3 or "=" not in rest[1]:
            fail(f"{rest[0]} takes KEY=DIR and a run name")
        key, folder = rest[1].split("=", 1)
        (full if rest[0] == "--full" else other)[key] = (Path(folder), rest[2])
        rest = rest[3:]
    if not rest:
        fail("no file to rewrite")
    tables = {"rows": rows_table(run, name), "benches": benches_table(run, name)}
    for key in FIGURES:
        folder, label = other.get(key, (run, name))
        tables[key] = figures_table(folder, label, key)
    if full:
        tables["full"] = full_table(full)
    for path in map(Path, rest):
        rewrite(path, tables)


if __name__ == "__main__":
    main()
