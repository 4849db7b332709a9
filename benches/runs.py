# ---------------------------------------------------------------
# runs.py  tables of the crossing and mismatch runs
# ---------------------------------------------------------------
"""python3 -m benches.runs crossings FOLDER CORNERS BENCH ...
python3 -m benches.runs hold FOLDER
python3 -m benches.runs samples BENCH FOLDER
python3 -m benches.runs sweep FOLDER RECORD

Reads the figures that each run under a signoff sim output folder
printed and tabulates them. A run that is missing, logged an error or
printed none of its bench's figures is listed as failed, and the exit
status is then 1.
"""

import re
import statistics
import sys
from pathlib import Path

from trim.runner import ERROR

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)

# figures a bench must print, and the table's columns
NEEDED = {
    "startup": ["start_us"],
    "tone":    ["selectivity_db"],
    "thd":     ["thd_pct", "h2_pct", "h3_pct", "vce_max_v", "vce_min_v", "sink_vce_margin_v"],
    "hold":    ["f0_error_pct", "q_error_pct"],
    "trim":    ["f0_code", "q_code", "f0_error_pct", "q_error_pct", "f0_railed", "q_railed"],
    "sweep":   ["tone_mhz", "gain", "small_signal_gain", "gain_change_pct"],
}
CROSSING_COLUMNS = ["start_us", "selectivity_db", "thd_pct", "h2_pct", "h3_pct", "vce_max_v", "vce_min_v",
                    "sink_vce_margin_v", "cpu_s"]
HOLD_COLUMNS = ["f0_code", "q_code", "f0_error_pct", "f0_worst_temp", "f0_worst_vdd",
                "q_error_pct", "q_worst_temp", "q_worst_vdd", "cpu_s"]


def read_run(folder, bench):
    """Figures of one run folder and its status: ok or why it failed."""
    logs = [folder / "command.log", folder / "run.log"]
    log = next((path for path in logs if path.is_file()), None)
    if log is None:
        return {}, "failed: no log"
    text = log.read_text(errors="replace")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            pass

    errors = [line.strip() for line in text.splitlines() if ERROR.search(line) or line.startswith("Traceback")]
    missing = [name for name in NEEDED.get(bench, []) if name not in figures]
    if errors:
        return figures, f"failed: {errors[0][:60]}"
    if missing:
        return figures, f"failed: no {', '.join(missing)}"
    return figures, "ok"


def cell(figures, name):
    return f"{figures[name]:.4g}" if name in figures else "-"


def print_table(header, rows):
    widths = [max(len(str(row[k])) for row in [header, *rows]) for k in range(len(header))]
    for row in [header, *rows]:
        print("  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip())


# ---------------------------------------------------------------
# crossings
# ---------------------------------------------------------------

def crossings(folder, corners, benches):
    """One row per run: a run folder is named after its corner, with any
    swept parameter appended (ss_bcs_ipeak_2e-05)."""
    rows, failed = [], 0
    for bench in benches:
        runs = Path(folder) / bench / "spec" / bench
        for corner in corners:
            found = sorted(runs.glob(corner)) + sorted(runs.glob(f"{corner}_*"))
            results = [(run.name, *read_run(run, bench)) for run in found] or [(corner, {}, "failed: no run")]
            for name, figures, status in results:
                failed += status != "ok"
                rows.append([bench, name, *(cell(figures, column) for column in CROSSING_COLUMNS), status])

    print_table(["bench", "crossing", *CROSSING_COLUMNS, "status"], rows)
    print(f"{len(rows) - failed} of {len(rows)} runs printed their figures")
    return failed


# ---------------------------------------------------------------
# hold on mismatch samples
# ---------------------------------------------------------------

def hold(folder):
    runs = sorted((Path(folder) / "spec" / "hold").glob("*"))
    rows, failed, errors = [], 0, {}
    for run in runs:
        figures, status = read_run(run, "hold")
        failed += status != "ok"
        rows.append([run.name, *(cell(figures, column) for column in HOLD_COLUMNS), status])
        if status == "ok" and "_sample_" in run.name:
            corner = run.name.split("_sample_")[0]
            for name in ("f0_error_pct", "q_error_pct"):
                errors.setdefault((corner, name), []).append(figures[name])
    if not runs:
        failed += 1
        rows.append([str(folder), *("-" for column in HOLD_COLUMNS), "failed: no run"])

    print_table(["run", *HOLD_COLUMNS, "status"], rows)
    print(f"{len(rows) - failed} of {len(rows)} runs printed their figures")

    # spread of each corner's mismatch samples alone
    for (corner, name), values in sorted(errors.items()):
        if len(values) > 1:
            print(f"{corner} {name}: {len(values)} samples, mean {statistics.mean(values):.3f}, "
                  f"sigma {statistics.stdev(values):.3f}, least {min(values):.3f}, greatest {max(values):.3f}")
        else:
            print(f"{corner} {name}: {len(values)} sample printed it, no spread")
    return failed


# ---------------------------------------------------------------
# trim and thd on mismatch samples
# ---------------------------------------------------------------

SAMPLE_COLUMNS = {
    "trim": ["f0_code", "q_code", "f0_mhz", "q", "f0_error_pct", "q_error_pct", "f0_railed", "q_railed",
             "cpu_s"],
    "thd":  ["f0_code", "q_code", "gain", "thd_pct", "h2_pct", "h3_pct", "vce_max_v", "vce_min_v",
             "sink_vce_margin_v", "cpu_s"],
}
# each code's ends, and the codes a range must keep to spare at each
CODE_ENDS = {"f0_code": (0, 63), "q_code": (0, 15)}
SPARE = 2


def samples(bench, folder):
    """One row per run, then each corner's spread: for trim the codes' mean
    and mean +- 3 sigma against their ends, for thd each figure's. A code
    whose mean +- 3 sigma comes within SPARE of an end counts as a failure."""
    # typ_sample_3, or typ_sample_3_ipeak_2e-05 in a sweep: each corner and
    # swept value is a group of its own
    def group_and_number(run):
        corner, _, rest = run.name.partition("_sample_")
        number, _, swept = rest.partition("_")
        return corner + (f" {swept}" if swept else ""), int(number)

    runs = sorted((Path(folder) / "spec" / bench).glob("*_sample_*"), key=group_and_number)
    columns = SAMPLE_COLUMNS[bench]
    rows, failed, by_corner = [], 0, {}
    for run in runs:
        figures, status = read_run(run, bench)
        failed += status != "ok"
        rows.append([run.name, *(cell(figures, column) for column in columns), status])
        if status == "ok":
            by_corner.setdefault(group_and_number(run)[0], []).append(figures)
    if not runs:
        failed += 1
        rows.append([str(folder), *("-" for column in columns), "failed: no run"])
    print_table(["run", *columns, "status"], rows)
    print(f"{len(rows) - failed} of {len(rows)} runs printed their figures")

    spread = []
    for corner, results in sorted(by_corner.items()):
        names = list(CODE_ENDS) if bench == "trim" else [c for c in columns if c not in ("cpu_s", "f0_code", "q_code")]
        for name in names:
            values = [figures[name] for figures in results if name in figures]
            if len(values) < 2:
                spread.append([corner, name, len(values), *("-" * 6)] + (["-"] if name in CODE_ENDS else []))
                continue
            mean, sigma = statistics.mean(values), statistics.stdev(values)
            row = [corner, name, len(values), f"{mean:.2f}", f"{sigma:.2f}", f"{min(values):.4g}",
                   f"{max(values):.4g}", f"{mean - 3 * sigma:.1f}", f"{mean + 3 * sigma:.1f}"]
            if name in CODE_ENDS:
                low, high = CODE_ENDS[name]
                inside = mean - 3 * sigma >= low + SPARE and mean + 3 * sigma <= high - SPARE
                row.append(f"{low} to {high}: {'inside' if inside else 'OUTSIDE'} with {SPARE} to spare")
                failed += not inside
            spread.append(row)
    if spread:
        print()
        header = ["group", "figure", "n", "mean", "sigma", "least", "greatest", "-3 sigma", "+3 sigma"]
        print_table(header + ["ends"] if bench == "trim" else header, spread)
    return failed


# ---------------------------------------------------------------
# large-signal sweep
# ---------------------------------------------------------------

SWEEP_COLUMNS = ["ipeak_ua", "tone_mhz", "gain", "small_signal_gain", "gain_change_pct", "f0_code", "q_code"]


def sweep(folder, record):
    """One row per tone and amplitude, written to a record with the command
    that made it; a failed run is listed and makes the status 1."""
    runs = sorted((Path(folder) / "spec" / "sweep").glob("*"))
    rows, failed = [], 0
    for run in runs:
        figures, status = read_run(run, "sweep")
        ipeak = re.search(r"ipeak_([0-9.e+-]+)", run.name)
        if status == "ok" and ipeak is None:
            status = "failed: no ipeak in the run's name"
        failed += status != "ok"
        rows.append([float(ipeak.group(1)) * 1e6 if ipeak else "-", *(figures.get(c, "-") for c in SWEEP_COLUMNS[1:]),
                     status, run.name])
    if not runs:
        failed += 1
    def number(value):
        return value if isinstance(value, float) else float("inf")
    rows.sort(key=lambda row: (number(row[0]), number(row[1]), row[-1]))
    print_table(["ipeak (uA)", "tone (MHz)", "gain", "small-signal", "change (%)", "F0CODE", "QCODE", "status",
                 "run"], [[cell_text(value) for value in row] for row in rows])
    print(f"{len(rows) - failed} of {len(rows)} runs printed their figures")

    path = Path(record)
    path.parent.mkdir(parents=True, exist_ok=True)
    command = " ".join(["python3 -m benches.runs", *sys.argv[1:]])
    with open(path, "w") as file:
        file.write(f"# generated by benches/runs.py: {command}\n")
        file.write(f"# from the runs under {folder}: each tone after the production trim, gain over 20 whole "
                   f"cycles from 20 us against the small-signal gain at the same tone and codes\n")
        file.write(",".join(SWEEP_COLUMNS + ["status"]) + "\n")
        for row in rows:
            file.write(",".join(str(value) for value in row[:len(SWEEP_COLUMNS) + 1]) + "\n")
    print(f"wrote {path}")
    return failed


def cell_text(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


def main():
    arguments = sys.argv[1:]
    if arguments[:1] == ["crossings"] and len(arguments) >= 4:
        failed = crossings(arguments[1], arguments[2].split(","), arguments[3:])
    elif arguments[:1] == ["hold"] and len(arguments) == 2:
        failed = hold(arguments[1])
    elif arguments[:1] == ["sweep"] and len(arguments) == 3:
        failed = sweep(arguments[1], arguments[2])
    elif arguments[:1] == ["samples"] and len(arguments) == 3 and arguments[1] in SAMPLE_COLUMNS:
        failed = samples(arguments[1], arguments[2])
    else:
        sys.exit(__doc__.strip().split("\n\n")[0])
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
