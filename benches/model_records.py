# ---------------------------------------------------------------
# model_records.py  long records of the model, outside CI
# ---------------------------------------------------------------
"""python3 -m benches.model_records RECORD --parameters FILE [--out DIR]

Runs the SystemVerilog model on the parameters that the model bench
wrote at typical (model_parameters.txt of its run) and writes one record
to doc/records/: thd (THD against amplitude at 2.000 MHz after the
model's own trim), spectrum (harmonics of a 20 uA tone) or trim (the
trim procedure on mismatch draws of the model)."""

import argparse
import csv
import dataclasses
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from trim.measure import MeasureError
from trim.search import search

from .model_blocks import Parameters
from .model_sim import ModelError, compile_model, response, run
from .spectrum import harmonics, thd, window

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "doc/records"

# DAC laws around the nominal codes of the block runs (26 and 7)
F0_UNITS, F0_NOMINAL = 62, 26
Q_UNITS, Q_NOMINAL = 9, 7

TONE = 2.0e6
SETTLE = 20e-6
CYCLES = 10
HARMONICS = 10
AMPLITUDES_UA = [5, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60]

# Mismatch of the model's terms, 1 sigma. Every npn13G2 instance draws
# its own Is with 10 % sigma, so an n-unit array has 10 %/sqrt(n): the
# ratio of a 2-unit and an 8-unit array has 7.9 % (both cross devices
# against their shift junctions), the If2 input loop (1 and 8 units)
# about 10.6 % and the If4 loop (1 and 2 units) 12.2 %. The PTAT's 8:64
# pair moves every current together by 1.8 %, and each node keeps a
# return-pair residual of 0.6 % of If1.
SIGMA = {"k1": 0.0791, "k3": 0.0791, "k2": 0.106, "k4": 0.122, "ky": 0.0125,
         "ptat": 0.018, "residual": 0.006}


# ---------------------------------------------------------------
# parameters
# ---------------------------------------------------------------

def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise SystemExit(f"{path}:{number}: expected 'name value', got {line!r}")
        values[fields[0]] = float(fields[1])
    needed = {field.name for field in dataclasses.fields(Parameters)}
    if needed - set(values):
        raise SystemExit(f"{path}: missing {', '.join(sorted(needed - set(values)))}")
    return values


def at_codes(nominal, f0_code, q_code, scale=1.0):
    """The parameters at other codes: the f0 code scales every current and
    the Q DAC's reference, the Q code If3 and If4; a shifted base's lag
    falls as its current rises, and the residual losses follow the
    currents."""
    f0_scale = scale * (F0_UNITS + f0_code) / (F0_UNITS + F0_NOMINAL)
    q_scale = (Q_UNITS + q_code) / (Q_UNITS + Q_NOMINAL)
    values = dict(nominal)
    for name in ("if1", "if2", "iq", "g1r", "g2r"):
        values[name] = nominal[name] * f0_scale
    for name in ("if3", "if4"):
        values[name] = nominal[name] * f0_scale * q_scale
    for name in ("tau1", "tau2"):
        values[name] = nominal[name] / f0_scale
    return values


def trim_model(folder, parameters, name):
    """The production search on the model; returns the trim result."""
    def measure_at(f0_code, q_code):
        image = compile_model(folder, at_codes(parameters, f0_code, q_code), name)
        result = response(image, f"{name}_f{f0_code}_q{q_code}")
        return result.f0, result.q
    return search(measure_at)


def tone(folder, parameters, amplitude, name):
    image = compile_model(folder, parameters, name)
    time, _, current = run(image, name, mode="tone", amp=amplitude, freq=TONE,
                           stop=SETTLE + CYCLES / TONE + 10e-9, record=SETTLE - 10e-9, every=1)
    time, current = window(time, current, SETTLE, CYCLES, TONE)
    return harmonics(time, current, TONE, HARMONICS)


# ---------------------------------------------------------------
# records
# ---------------------------------------------------------------

def record_thd(folder, nominal):
    trimmed = trim_model(folder, nominal, "trim")
    parameters = at_codes(nominal, trimmed.f0_code, trimmed.q_code)
    rows = []
    for amplitude in AMPLITUDES_UA:
        levels = tone(folder, parameters, amplitude * 1e-6, f"tone_{amplitude}ua")
        rows.append([amplitude, levels[0] / (amplitude * 1e-6), 100 * levels[1] / levels[0],
                     100 * levels[2] / levels[0], thd(levels)])
        print(f"{amplitude:3d} uA: gain {rows[-1][1]:.3f}, H2 {rows[-1][2]:.3f} %, "
              f"H3 {rows[-1][3]:.3f} %, THD {rows[-1][4]:.3f} %", flush=True)
    header = ["amplitude_ua", "gain", "h2_pct", "h3_pct", "thd_pct"]
    comment = (f"model at typical, trimmed by the production search to F0CODE {trimmed.f0_code} "
               f"and QCODE {trimmed.q_code} (f0 {trimmed.f0 / 1e6:.4f} MHz, Q {trimmed.q:.3f}); "
               f"tones at {TONE / 1e6:.3f} MHz, {CYCLES} cycles after {SETTLE * 1e6:.0f} us")
    return header, rows, comment


def record_spectrum(folder, nominal):
    trimmed = trim_model(folder, nominal, "trim")
    parameters = at_codes(nominal, trimmed.f0_code, trimmed.q_code)
    levels = tone(folder, parameters, 20e-6, "tone_20ua")
    rows = [[k + 1, (k + 1) * TONE / 1e6, level * 1e6, 20 * math.log10(level / levels[0])]
            for k, level in enumerate(levels)]
    header = ["harmonic", "frequency_mhz", "amplitude_ua", "level_dbc"]
    comment = (f"model at typical, F0CODE {trimmed.f0_code} and QCODE {trimmed.q_code}; "
               f"20 uA tone at {TONE / 1e6:.3f} MHz, {CYCLES} cycles after {SETTLE * 1e6:.0f} us; "
               f"THD {thd(levels):.3f} %")
    return header, rows, comment


def draw(nominal, seed):
    """One die of the model: each term's ratio and each node's residual drawn."""
    rng = np.random.default_rng(seed)
    values = dict(nominal)
    for side in "LR":
        for term in ("k1", "k2", "k3", "k4", "ky"):
            values[f"{term}{side}"] = 1.0 + SIGMA[term] * rng.standard_normal()
        for node in ("e1", "e2"):
            values[f"{node}{side}"] = SIGMA["residual"] * nominal["if1"] * rng.standard_normal()
    return values, 1.0 + SIGMA["ptat"] * rng.standard_normal()


def trim_die(job):
    folder, nominal, seed = job
    values, ptat = draw(nominal, seed)
    die_folder = Path(folder) / f"die{seed}"
    die_folder.mkdir(parents=True, exist_ok=True)

    # the PTAT scales every current at every code
    def scaled(f0_code, q_code):
        return at_codes(values, f0_code, q_code, scale=ptat)

    def measure_at(f0_code, q_code):
        image = compile_model(die_folder, scaled(f0_code, q_code), "die")
        result = response(image, f"f{f0_code}_q{q_code}")
        return result.f0, result.q

    try:
        result = search(measure_at)
    except (MeasureError, ModelError) as error:
        return [seed, "", "", "", "", f"failed: {error}"]
    return [seed, result.f0_code, result.q_code, result.f0 / 1e6, result.q, ""]


def record_trim(folder, nominal, samples, jobs):
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(trim_die, [(folder, nominal, seed) for seed in range(1, samples + 1)]))
    failed = [row for row in rows if row[5]]
    header = ["seed", "f0_code", "q_code", "f0_mhz", "q", "note"]
    comment = (f"model at typical, {samples} mismatch draws (seeds 1 to {samples}), each trimmed by "
               f"the production search; sigmas {SIGMA}; {len(failed)} draws failed")
    return header, rows, comment


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="python3 -m benches.model_records",
                                     description=__doc__.splitlines()[2])
    parser.add_argument("record", choices=["thd", "spectrum", "trim"])
    parser.add_argument("--parameters", required=True, help="model_parameters.txt of a model run")
    parser.add_argument("--out", default="build/model_records", help="work folder")
    parser.add_argument("--samples", type=int, default=200, help="mismatch draws (trim)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel draws (trim)")
    args = parser.parse_args()

    nominal = read_parameters(args.parameters)
    folder = (Path(args.out) / args.record).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if args.record == "thd":
        header, rows, comment = record_thd(folder, nominal)
    elif args.record == "spectrum":
        header, rows, comment = record_spectrum(folder, nominal)
    else:
        header, rows, comment = record_trim(folder, nominal, args.samples, args.jobs)

    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / f"model_{args.record}.csv"
    command = " ".join(["python3 -m benches.model_records", *sys.argv[1:]])
    with open(path, "w", newline="") as file:
        file.write(f"# generated by benches/model_records.py: {command}\n# {comment}\n")
        writer = csv.writer(file)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path.relative_to(ROOT)}: {comment}")
    if any(row[-1] for row in rows if isinstance(row[-1], str)):
        sys.exit(1)


if __name__ == "__main__":
    main()
