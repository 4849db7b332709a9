# ---------------------------------------------------------------
# runs.py  tables of the crossing and mismatch runs
# ---------------------------------------------------------------
"""python3 -m benches.runs crossings FOLDER CORNERS BENCH ...
python3 -m benches.runs hold FOLDER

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
    "thd":     ["thd_pct", "h2_pct", "h3_pct", "vce_max_v"],
    "hold":    ["f0_error_pct", "q_error_pct"],
}
CROSSING_COLUMNS = ["start_us", "selectivity_db", "thd_pct", "h2_pct", "h3_pct", "vce_max_v", "cpu_s"]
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
    rows, failed, errors = [], 0, {"f0_error_pct": [], "q_error_pct": []}
    for run in runs:
        figures, status = read_run(run, "hold")
        failed += status != "ok"
        rows.append([run.name, *(cell(figures, column) for column in HOLD_COLUMNS), status])
        if status == "ok" and "_sample_" in run.name:
            for name, values in errors.items():
                values.append(figures[name])
    if not runs:
        failed += 1
        rows.append([str(folder), *("-" for column in HOLD_COLUMNS), "failed: no run"])

    print_table(["run", *HOLD_COLUMNS, "status"], rows)
    print(f"{len(rows) - failed} of {len(rows)} runs printed their figures")

    # spread of the mismatch samples alone
    for name, values in errors.items():
        if len(values) > 1:
            print(f"{name}: {len(values)} samples, mean {statistics.mean(values):.3f}, "
                  f"sigma {statistics.stdev(values):.3f}, least {min(values):.3f}, greatest {max(values):.3f}")
        else:
            print(f"{name}: {len(values)} sample printed it, no spread")
    return failed


def main():
    arguments = sys.argv[1:]
    if arguments[:1] == ["crossings"] and len(arguments) >= 4:
        failed = crossings(arguments[1], arguments[2].split(","), arguments[3:])
    elif arguments[:1] == ["hold"] and len(arguments) == 2:
        failed = hold(arguments[1])
    else:
        sys.exit(__doc__.strip().split("\n\n")[0])
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
