# ---------------------------------------------------------------
# filter.py  whole-filter deck writer for the command benches
# ---------------------------------------------------------------

import os
import resource
from pathlib import Path

from trim.runner import Die, Session

ROOT = Path(__file__).resolve().parents[1]
F0_TARGET = 2.0e6
Q_TARGET = 10.0
# production test trims every die at this supply and temperature
TRIM_VDD = 3.3
TRIM_TEMP = 27


class Corner:
    """Models, cells, work folder and condition of one run: by default what
    signoff sets for a command bench."""

    def __init__(self, header=None, netlist=None, folder=None, vdd=None, temp=None):
        environ = os.environ
        self.header = header or environ["SIGNOFF_HEADER"]
        self.netlist = netlist or environ["SIGNOFF_NETLIST"]
        self.folder = Path(folder or environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"] if vdd is None else vdd)
        self.temp = float(environ["SIGNOFF_TEMP"] if temp is None else temp)


def deck(corner, name, sources):
    """Writes the macro in its fixture with the bench's input sources into iin."""
    lines = [
        f"nickel-ifband {name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'benches/fixture.sp'}",
        "",
        "* input",
        *sources,
        ".end",
    ]
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def open_die(corner, name, sources, vdd=None, temp=None):
    """One ngspice session on the deck, at the corner or the given condition."""
    session = Session(deck(corner, name, sources), corner.folder / f"{name}.log")
    die = Die(session, corner.vdd if vdd is None else vdd, corner.temp if temp is None else temp)
    return session, die


# ---------------------------------------------------------------
# prints
# ---------------------------------------------------------------

def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def error_pct(value, target):
    return 100.0 * abs(value / target - 1.0)


def worst_error(values, target):
    """The key whose value lies farthest from the target, and that error in %."""
    key = max(values, key=lambda k: error_pct(values[k], target))
    return key, error_pct(values[key], target)


def print_history(result):
    """Every code the search measured, for the codes' laws."""
    for code, (f0, q) in sorted(result.f0_history.items()):
        print(f"* F0CODE {code:2d} at the nominal QCODE: f0 {f0 / 1e6:.5f} MHz, Q {q:.4f}")
    for code, (f0, q) in sorted(result.q_history.items()):
        print(f"* F0CODE {result.f0_code:2d}, QCODE {code:2d}: f0 {f0 / 1e6:.5f} MHz, Q {q:.4f}")


def print_trim(result):
    figure("f0_code", result.f0_code)
    figure("q_code", result.q_code)
    figure("f0_mhz", result.f0 / 1e6)
    figure("q", result.q)
    # 1 where a code ran out with its value still on the far side of the target
    figure("f0_railed", int(result.f0_railed))
    figure("q_railed", int(result.q_railed))
    for line in result.railed():
        print(f"* {line}", flush=True)


def print_cpu():
    """CPU seconds of this bench and of every ngspice session it closed."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime)
