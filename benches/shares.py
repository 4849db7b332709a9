# ---------------------------------------------------------------
# shares.py  sources of the response's change at full scale
# ---------------------------------------------------------------
"""python3 -m benches.shares RUN [--study sources|base] [--jobs 8]

RUN is a folder of the offpeak bench at one corner (make shares makes
one). Its models and cells are run again, each time with one source of
the large-signal change taken out, and the offpeak bench's measure is
made on each: the production trim at 27 C and 3.3 V, one .ac sweep at
the corner's condition, and tones of 20 uA at f0 - 5 %, f0 and f0 + 5 %,
each gain against the small-signal gain at the same frequency. The base
study also reads Q at -40 and 85 C (3.3 V) at the trimmed codes, which
gives each group's share in Q's drift. A source is taken out as below:

- a group of npn13G2 devices of the extracted core (or of the splitter
  or servo) gets a copy of the kit's npn13G2 subcircuit with the named
  junction capacitances at zero, or with its base currents scaled; the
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


def base(scale):
    """Both base-current terms of the kit's npn13G2 scaled."""
    return {"ibei": f"'{1.9e-19 * scale:.4g}*(Nx*0.25)*vbic_ibei'", "iben": f"'{4.0e-16 * scale:.4g}*(Nx*0.25)'"}


BASE = base(1e-3)

# name, what is taken out, device groups, model changes, wiring left out
VARIANTS = [
    ("none", "nothing (the design as drawn)", (), None, None),
    ("sinks_bc", "base-collector capacitance of the four class-AB sinks", ("sink1", "sink2"), BC, None),
    ("cascodes_bc", "base-collector capacitance of the sinks' cascodes", ("cascode",), BC, None),
    ("output", "junction capacitances of the output devices", ("output",), ALL, None),
    ("cross", "junction capacitances of the cross devices and their shifts", ("cross", "shift"), ALL, None),
    ("input", "junction capacitances of the input devices and their shifts", ("input", "inshift"), ALL, None),
    ("splitter", "junction capacitances of the splitter's npn13G2", ("splitter",), ALL, None),
    ("wires", "extracted wiring between any L net and any R net", (), None, "all"),
    ("neutral", "the neutralising capacitors", (), None, "neutral"),
    ("base", "base currents of every npn13G2 of the core, splitter and servo", ("all",), BASE, None),
]

# the base currents' shares, each group's cut 1000 times unless scaled
BASE_VARIANTS = [
    ("none", "nothing (the design as drawn)", (), None, None),
    ("base", "every npn13G2 of the core, splitter and servo", ("all",), BASE, None),
    ("base_70", "every npn13G2 of the core, splitter and servo, at 70 %", ("all",), base(0.7), None),
    ("base_node1", "output devices and node-1 sinks (bases on node 1)", ("output", "sink1"), BASE, None),
    ("base_node2", "node-2 sinks (bases on node 2)", ("sink2",), BASE, None),
    ("base_other", "cross devices, shifts, input devices and cascodes", ("cross", "shift", "input", "inshift",
                                                                         "cascode"), BASE, None),
    ("base_splitter", "splitter", ("splitter",), BASE, None),
    ("base_servo", "servo sense arrays (bases on node 1)", ("servo",), BASE, None),
]
STUDIES = {"sources": VARIANTS, "base": BASE_VARIANTS}
DRIFT_TEMPS = (-40, 85)


def group(collector, base, emitter):
    """The group of one extracted npn13G2 unit, from its nets."""
    c, b, e = collector.lower(), base.lower(), emitter.lower()
    if e == "vss" and b in ("n1l", "n1r", "n2l", "n2r"):
        return "output" if c.startswith("yc") else f"sink{b[1]}"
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
                    or (section.startswith("ifband_splitter") and "splitter" in groups)
                    or (section.startswith("ifband_servo") and "servo" in groups)):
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


def measure(run, folder, name, corner, drift):
    """The offpeak measure on one variant's cells, with Q at the drift
    temperatures first where asked."""
    # Each variant has a folder of its own, because the trim names its
    # sweep files by their codes alone.
    (folder / name).mkdir(exist_ok=True)
    deck = folder / name / f"{name}.sp"
    deck.write_text("\n".join([f"shares {name}", f".include {run / 'header.spice'}",
                               f".include {folder / f'{name}_cells.spice'}",
                               f".include {ROOT / 'benches/fixture.sp'}",
                               f"IIN 0 iin dc 0 ac 1 sin(0 {PEAK} {TONES['low']})", ".end"]) + "\n")
    with Session(deck, folder / name / f"{name}.log") as session:
        die = Die(session, TRIM_VDD, TRIM_TEMP)
        result = trim(die)
        q = {TRIM_TEMP: result.q}
        for temp in DRIFT_TEMPS if drift else ():
            die.condition(TRIM_VDD, temp)
            q[temp] = die.response(result.f0_code, result.q_code, f"{name}_drift_{temp}c").q
        die.condition(*corner)
        measured = gains(session, PEAK, name)
    changes = [100 * (large / small - 1) for large, small in measured.values()]
    return result.f0_code, result.q_code, changes, q


def main():
    parser = argparse.ArgumentParser(prog="python3 -m benches.shares")
    parser.add_argument("run", help="a folder of the offpeak bench at one corner")
    parser.add_argument("--study", choices=sorted(STUDIES), default="sources")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    run = Path(args.run).resolve()
    variants = STUDIES[args.study]
    drift = args.study == "base"
    corner = condition(run)
    # the start-up file signoff wrote for the run: kit models and the project's sourcepath
    os.environ["SPICE_USERINIT_DIR"] = str(run.parents[2] / "spice")
    folder = run.parents[2] / f"shares_{args.study}_{run.name}"
    folder.mkdir(exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix="ifband_shares_"))

    jobs = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        for name, _, groups, changes, wires in variants:
            models = model(scratch, name, changes) if changes else None
            cells(run / "cells.spice", folder / f"{name}_cells.spice", name, groups, changes, wires, models)
            jobs[name] = pool.submit(measure, run, folder, name, corner, drift)
    print(f"* change of the gain at 20 uA from the small-signal gain, {run.name} "
          f"({corner[1]:g} C, {corner[0]:g} V), production trim")
    drift_head = "".join(f" {f'Q {temp} C':>9}" for temp in (TRIM_TEMP, *DRIFT_TEMPS)) if drift else ""
    print(f"* {'taken out':<62} {'codes':>7} {'f0 - 5 %':>9} {'f0':>9} {'f0 + 5 %':>9}{drift_head}")
    failed = 0
    for name, about, *_ in variants:
        try:
            f0_code, q_code, (low, centre, high), q = jobs[name].result()
        except Exception as error:  # noqa: BLE001 - every failure is listed and fails the run
            print(f"  {about:<62} failed: {error}")
            failed += 1
            continue
        drift_row = "".join(f" {q[temp]:>9.3f}" for temp in (TRIM_TEMP, *DRIFT_TEMPS)) if drift else ""
        print(f"  {about:<62} {f0_code:>3},{q_code:>3} {low:>+8.1f}% {centre:>+8.1f}% {high:>+8.1f}%{drift_row}")
    sys.exit(1 if failed else 0)


def condition(run):
    """The supply and temperature of the run's corner, from its deck's header."""
    text = (run / "header.spice").read_text(errors="replace")
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    temp = re.search(r"^\.temp\s+(\S+)|^\.option.*\btemp\s*=\s*(\S+)", text, re.M | re.I)
    if not (vdd and temp):
        raise SystemExit(f"{run / 'header.spice'}: no vdd or temperature")
    return float(vdd.group(1)), float(temp.group(1) or temp.group(2))


if __name__ == "__main__":
    main()
