# ---------------------------------------------------------------
# bench.py  whole-filter command benches for signoff
# ---------------------------------------------------------------
"""Command benches: python3 -m trim.bench tone|trim."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from trim.cli import run_trim

ROOT = Path(__file__).resolve().parents[1]
NOMINAL_F0_CODE = 26
NOMINAL_Q_CODE = 6


# ---------------------------------------------------------------
# deck
# ---------------------------------------------------------------

def bits(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def deck(f0_code, q_code, analysis, stimulus="0"):
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    codes = bits(f0_code, 6) + bits(q_code, 4)
    pins = ["f0c5", "f0c4", "f0c3", "f0c2", "f0c1", "f0c0", "q3", "q2", "q1", "q0"]
    lines = [
        "nickel-ifband whole filter",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice/ifband_top.spice'}",
        "",
        "* supply through 1 Ohm",
        f"VSUP vsup 0 {vdd}",
        "RSUP vsup vdd 1",
        "",
        "* code pins through 1 kOhm",
    ]
    for pin, level in zip(pins, codes):
        lines += [f"V{pin} {pin}_drv 0 {vdd * level}", f"R{pin} {pin}_drv {pin} 1k"]
    lines += [
        "",
        "* Norton input, 1 MOhm DC-blocked, 1 pF",
        f"IIN 0 iin {stimulus}",
        "RNORT iin nblock 1meg",
        "CBLOCK nblock 0 1u",
        "CNORT iin 0 1p",
        "",
        "XDUT vdd 0 iin iout " + " ".join(pins) + " ifband_top",
        "",
        "* next stage input on its own supply",
        "VOUT iout load 0",
        f"VSUP2 vdd2 0 {vdd}",
        "VCNH2 vcnh2 0 2.3",
        "IQ2 vdd2 iq2 0.5u",
        "XLOAD vdd2 0 vcnh2 load ur2 iq2 ifband_splitter",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        analysis,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice(name, text):
    work = Path(os.environ["SIGNOFF_DIR"])
    path = work / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=work,
                            capture_output=True, text=True, timeout=1800)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise RuntimeError(f"ngspice failed on {name}, see {name}.log")
    return work


# ---------------------------------------------------------------
# trim
# ---------------------------------------------------------------

def simulate_ac(f0_code, q_code):
    name = f"ac_f{f0_code}_q{q_code}"
    analysis = (f"ac dec 400 1meg 4meg\n"
                f"let h = mag(i(vout))\n"
                f"wrdata {name}.txt h")
    work = ngspice(name, deck(f0_code, q_code, analysis, "dc 0 ac 1"))
    return work / f"{name}.txt"


def trim():
    result = run_trim(simulate_ac)
    print(f"f0_code = {result.f0_code}")
    print(f"q_code = {result.q_code}")
    print(f"f0_mhz = {result.f0 / 1e6:.5f}")
    print(f"q = {result.q:.4f}")
    return result


# ---------------------------------------------------------------
# tone
# ---------------------------------------------------------------

def amplitude(time, signal, frequency):
    phase = 2 * math.pi * frequency * time
    return 2 * abs(np.mean(signal * np.exp(-1j * phase)))


def tone():
    result = trim()
    stop, window = 30e-6, 10e-6
    stimulus = "dc 0 sin(0 10u 2meg) "
    analysis = (f"tran 5n {stop} 0 5n\n"
                f"linearize i(vout)\n"
                f"wrdata tone.txt i(vout)")
    # two tones, 10 uA each: a second source in parallel
    text = deck(result.f0_code, result.q_code, analysis, stimulus)
    text = text.replace("CNORT iin 0 1p", "CNORT iin 0 1p\nIIN2 0 iin dc 0 sin(0 10u 1meg)")
    work = ngspice("tone", text)
    data = np.loadtxt(work / "tone.txt")
    time, current = data[:, 0], data[:, 1]
    keep = time >= stop - window
    inband = amplitude(time[keep], current[keep], 2.0e6)
    outband = amplitude(time[keep], current[keep], 1.0e6)
    print(f"inband_ua = {inband * 1e6:.4f}")
    print(f"outband_ua = {outband * 1e6:.4f}")
    print(f"selectivity_db = {20 * math.log10(inband / outband):.3f}")


def main():
    benches = {"tone": tone, "trim": trim}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit("usage: python3 -m trim.bench tone|trim")
    benches[sys.argv[1]]()


if __name__ == "__main__":
    main()
