# ---------------------------------------------------------------
# __main__.py  make trim: one mismatch die trimmed at typical
# ---------------------------------------------------------------
"""python3 -m trim --seed 7

Draws one die from the kit's mismatch models at typical process, 3.3 V
and 27 C, with the extracted core of make layout, trims it by the
production procedure and prints every code it measured, both codes and
the trimmed f0 and Q. It says when a code ran out with its value
still on the far side of the target, and exits with status 1 when a
final residual is past the specification's limit (1.5 % for f0, 10 %
for Q): such a die fails trim.
"""

import argparse
import os
import sys
from pathlib import Path

from benches.filter import ROOT, Corner, open_die, print_history, print_trim
from trim.runner import trim

EXTRACTED = ROOT / "build/extracted/ifband_core_units.spice"
CELLS = ["ifband_splitter", "ifband_core", "ifband_ptat", "ifband_dac_f0", "ifband_dac_q", "ifband_mirror", "ifband_servo"]

# typical sections of the kit's corner libraries, with mismatch
LIBRARIES = [("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerMOShv.lib", "mos_tt_mismatch"),
             ("cornerRES.lib", "res_typ_mismatch"), ("cornerCAP.lib", "cap_typ_mismatch"),
             ("cornerHBT.lib", "hbt_typ_mismatch"), ("cornerDIO.lib", "dio_tt")]


def environment(folder, seed):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    osdi = sorted((models / "osdi").glob("*.osdi"))
    if not osdi:
        raise SystemExit(f"no OSDI models under {models / 'osdi'}")
    (folder / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi),
         f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")

    header = folder / "header.spice"
    header.write_text("\n".join(
        [*(f".lib {models / 'models' / name} {section}" for name, section in LIBRARIES),
         f".include {models / 'models/sg13g2_bondpad.lib'}",
         f".option seed={seed} method=gear reltol=1e-4", ".temp 27", ".param vdd=3.3"]) + "\n")

    # the core as drawn and extracted (make layout), every other block its schematic
    if not EXTRACTED.is_file():
        raise SystemExit(f"no {EXTRACTED.relative_to(ROOT)}: run make layout")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(
        f".include {EXTRACTED if cell == 'ifband_core' else ROOT / 'spice' / (cell + '.spice')}\n"
        for cell in CELLS))

    os.environ.update(SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    return Corner(header=header, netlist=netlist, folder=folder, vdd=3.3, temp=27)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m trim", description=__doc__.splitlines()[2])
    parser.add_argument("--seed", type=int, required=True, help="mismatch draw, 1 or more")
    parser.add_argument("--out", default="build/trim", help="work folder")
    args = parser.parse_args()
    if args.seed < 1:
        parser.error("--seed takes 1 or more")

    folder = (Path(args.out) / f"seed{args.seed}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = environment(folder, args.seed)
    session, die = open_die(corner, "trim", ["IIN 0 iin dc 0 ac 1"])
    with session:
        result = trim(die)

    print_history(result)
    print(f"seed = {args.seed}")
    print_trim(result)
    sys.exit(judge(result))


def judge(result):
    """Prints the residuals and what is past its limit; returns the exit status."""
    print(f"f0 residual {result.f0_error_pct:+.3f} %, Q residual {result.q_error_pct:+.3f} %")
    failures = result.past_limit()
    for line in failures:
        print(f"TRIM FAILED: {line}")
    return 1 if failures else 0


if __name__ == "__main__":
    main()
