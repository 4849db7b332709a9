# ---------------------------------------------------------------
# cpu.py  CPU time of every bench run, from its log
# ---------------------------------------------------------------
"""python3 -m benches.cpu FOLDER [FOLDER ...]

Tabulates the cpu_s line that each run under one or more signoff output
folders printed: the command benches count themselves and their ngspice
sessions, the decks their own ngspice process.
"""

import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s = (\S+)", re.M)


def table(*folders):
    rows = {}
    empty = []
    for folder in folders:
        before = len(rows)
        for log in sorted(Path(folder).glob("**/spec/*/*/*.log")):
            found = CPU.findall(log.read_text(errors="replace"))
            if found:
                run = log.parent.relative_to(log.parents[2])
                rows[run] = rows.get(run, 0.0) + float(found[-1])
        if len(rows) == before:
            empty.append(folder)
    print(f"{'bench/run':44s} {'CPU s':>9s}")
    for run, seconds in rows.items():
        print(f"{str(run):44s} {seconds:9.1f}")
    print(f"{'total, CPU minutes':44s} {sum(rows.values()) / 60:9.1f}")
    # a folder with no cpu_s line fails, after the table of the others
    if empty:
        sys.exit("no cpu_s line in any run log under " + ", ".join(empty))


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m benches.cpu FOLDER [FOLDER ...]")
    table(*sys.argv[1:])


if __name__ == "__main__":
    main()
