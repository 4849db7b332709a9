# ---------------------------------------------------------------
# shares.py  sources of the response's change at full scale
# ---------------------------------------------------------------
"""python3 -m benches.shares RUN [--jobs 8]

RUN is a folder of the offpeak bench at typ (make shares makes one). Its
models and cells are run again, each time with one source of the
large-signal change taken out, and the offpeak bench's measure is made
on each: the production trim at 27 C and 3.3 V, one .ac sweep, and tones
of 20 uA at f0 - 5 % and f0 + 5 %, each gain against the small-signal
gain at the same frequency. A source is taken out as below:

- a group of npn13G2 devices of the extracted core (or of the splitter)
  gets a copy of the kit's npn13G2 subcircuit with the named junction
  capacitances at zero, or with its base currents cut 1000 times; the
  copy is written outside the project at run time;
- wiring: the extracted capacitors between a net of the left half and
  one of the right are left out;
- the neutralising capacitors are left out.

The table says how much of the change each source carries; the sources
interact, so the shares do not add up.
"""

import argparse
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from trim.runner import Die, Session, trim

from .filter import TRIM_TEMP, TRIM_VDD, ROOT
from .offpeak import PEAK, TONES, gains

KIT = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib"

BC = {"cjc": "0", "cjep": "0", "cbco": "0"}  # base-collector: intrinsic, extrinsic, overlap
ALL = {**BC, "cje": "0", "cbeo": "0", "cjcp": "0"}
BASE = {"ibei": "'1.9E-22*(Nx*0.25)*vbic_ibei'", "iben": "'4.00E-19*(Nx*0.25)'"}

# name, what is taken out, device groups, model changes, wiring left out
VARIANTS = [
    ("none", "nothing (the design as drawn)", (), None, None),
    ("sinks_bc", "base-collector capacitance of the four class-AB sinks", ("sink",), BC, None),
    ("cascodes_bc", "base-collector capacitance of the sinks' cascodes", ("cascode",), BC, None),
    ("output", "junction capacitances of the output devices", ("output",), ALL, None),
    ("cross", "junction capacitances of the cross devices and their shifts", ("cross", "shift"), ALL, None),
    ("input", "junction capacitances of the input devices and their shifts", ("input", "inshift"), ALL, None),
    ("splitter", "junction capacitances of the splitter's npn13G2", ("splitter",), ALL, None),
    ("wires", "extracted wiring between any L net and any R net", (), None, "all"),
    ("neutral", "the neutralising capacitors", (), None, "neutral"),
    ("base", "base currents of every npn13G2 of the core, splitter and servo", ("all",), BASE, None),
]


def group(collector, base, emitter):
    """The group of one extracted npn13G2 unit, from its nets."""
    c, b, e = collector.lower(), base.lower(), emitter.lower()
    if e == "vss" and b in ("n1l", "n1r", "n2l", "n2r"):
        return "output" if c.startswith("yc") else "sink"
    if b.startswith("vb"):
        return "cascode"
    if b.startswith("sh"):
        return "shift" if c == b else "cross"
    if b.startswith("si"):
        return "inshift" if c == b else "input"
    return "other"


def half(net):
    net = net.lower()
    return net[-1] if net[-1] in "lr" and net not in ("vdd", "vss") else None


def model(folder, name, changes):
    """A copy of the kit's npn13G2 subcircuit named npn13g2_NAME with the changes."""
    text = (Path(os.environ["PDK_ROOT"]) / KIT).read_text(errors="replace")
    start, end = text.index(".subckt npn13G2 c b e bn"), text.index(".ends npn13G2")
    sub = text[start:end + len(".ends npn13G2")].replace("npn13G2", f"npn13g2_{name}")
    for key, value in changes.items():
        sub, count = re.subn(rf"^\+ {key} = .*$", f"+ {key} = {value}", sub, flags=re.M)
        if count != 1:
            raise SystemExit(f"{KIT}: no single {key} in npn13G2")
    path = folder / f"npn13g2_{name}.lib"
    path.write_text(sub + "\n")
    return path


def cells(source, target, name, groups, changes, wires, models):
    """The run's cells with one source taken out."""
    lines, section, changed = [], None, 0
    for line in Path(source).read_text().splitlines():
        low = line.lower()
        words = low.split()
        if low.startswith(".subckt"):
            section = words[1]
        device = low.startswith("x") and " npn13g2 " in f" {low} "
        if changes and device and section:
            if (("all" in groups and section.startswith(("ifband_core", "ifband_splitter", "ifband_servo")))
                    or (section == "ifband_core" and group(*words[1:4]) in groups)
                    or (section.startswith("ifband_splitter") and "splitter" in groups)):
                line = re.sub(r"\bnpn13g2\b", f"npn13g2_{name}", line, flags=re.I)
                changed += 1
        if section == "ifband_core" and wires == "all" and low.startswith("c"):
            if half(words[1]) and half(words[2]) and half(words[1]) != half(words[2]):
                changed += 1
                continue
        if section == "ifband_core" and wires == "neutral" and " cap_cmim " in f" {low} " \
                and "w=11.5u" in low:
            changed += 1
            continue
        lines.append(line)
    if name != "none" and not changed:
        raise SystemExit(f"shares: variant {name} changed nothing in {source}")
    if changes:
        lines.append(f".include {models}")
    Path(target).write_text("\n".join(lines) + "\n")


def measure(run, folder, name):
    """The offpeak measure on one variant's cells."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"shares {name}", f".include {run / 'header.spice'}",
                               f".include {folder / f'{name}_cells.spice'}",
                               f".include {ROOT / 'benches/fixture.sp'}",
                               f"IIN 0 iin dc 0 ac 1 sin(0 {PEAK} {TONES['low']})", ".end"]) + "\n")
    with Session(deck, folder / f"{name}.log") as session:
        die = Die(session, TRIM_VDD, TRIM_TEMP)
        result = trim(die)
        measured = gains(session, PEAK, name)
    return result.f0_code, result.q_code, [100 * (large / small - 1) for large, small in measured.values()]


def main():
    parser = argparse.ArgumentParser(prog="python3 -m benches.shares")
    parser.add_argument("run", help="a folder of the offpeak bench at typ")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    run = Path(args.run).resolve()
    # the start-up file signoff wrote for the run: kit models and the project's sourcepath
    os.environ["SPICE_USERINIT_DIR"] = str(run.parents[2] / "spice")
    folder = run.parents[2] / "shares"
    folder.mkdir(exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix="ifband_shares_"))

    jobs = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        for name, _, groups, changes, wires in VARIANTS:
            models = model(scratch, name, changes) if changes else None
            cells(run / "cells.spice", folder / f"{name}_cells.spice", name, groups, changes, wires, models)
            jobs[name] = pool.submit(measure, run, folder, name)
    print("* change of the gain at 20 uA from the small-signal gain, typ, production trim")
    print(f"* {'taken out':<62} {'codes':>7} {'f0 - 5 %':>9} {'f0 + 5 %':>9}")
    failed = 0
    for name, about, *_ in VARIANTS:
        try:
            f0_code, q_code, (low, high) = jobs[name].result()
        except Exception as error:  # noqa: BLE001 - every failure is listed and fails the run
            print(f"  {about:<62} failed: {error}")
            failed += 1
            continue
        print(f"  {about:<62} {f0_code:>3},{q_code:>3} {low:>+8.1f}% {high:>+8.1f}%")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
