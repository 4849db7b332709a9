# ---------------------------------------------------------------
# cpu.py  analysis time of a deck, from its log
# ---------------------------------------------------------------
"""CPU time of the benches.

python3 -m benches.cpu           post script of a deck: sums the `rusage
                                 time` lines of its run.log
python3 -m benches.cpu FOLDER    table of every cpu_s that the runs under
                                 a signoff output folder printed

A deck prints `rusage time` once at its end and once before each reset,
since ngspice's count starts again with every circuit.
"""

import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


CPU = re.compile(r"^cpu_s = (\S+)", re.M)


def deck_time():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    times = [float(value) for value in LINE.findall(log.read_text())]
    if not times:
        sys.exit(f"{log}: no 'Total analysis time' line; the deck must end with 'rusage time'")
    print(f"cpu_s = {sum(times):.6g}")


def table(folder):
    """One line a run folder (bench/corner), then the total in CPU minutes."""
    rows = {}
    for log in sorted(Path(folder).glob("**/spec/*/*/*.log")):
        found = CPU.findall(log.read_text(errors="replace"))
        if found:
            run = log.parent.relative_to(log.parents[2])
            rows[run] = rows.get(run, 0.0) + float(found[-1])
    print(f"{'bench/run':40s} {'CPU s':>9s}")
    for run, seconds in rows.items():
        print(f"{str(run):40s} {seconds:9.1f}")
    print(f"{'total, CPU minutes':40s} {sum(rows.values()) / 60:9.1f}")


def main():
    if len(sys.argv) == 2:
        table(sys.argv[1])
    else:
        deck_time()


if __name__ == "__main__":
    main()
