# ---------------------------------------------------------------
# make_cases.py  generates the sweep case files for test_trim
# ---------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np


def bandpass(freqs, f0, q, gain=1.0):
    s = 1j * np.asarray(freqs, dtype=float) / f0
    return gain * (s / q) / (1.0 + s / q + s**2)


def _lines(freqs, response, complex_columns=False):
    if complex_columns:
        return [f"{f:.9e} {h.real:.9e} {h.imag:.9e}" for f, h in zip(freqs, response)]
    return [f"{f:.9e} {abs(h):.9e}" for f, h in zip(freqs, response)]


def cases():
    freqs = np.geomspace(1.6e6, 2.5e6, 48)
    response = bandpass(freqs, 2.0e6, 10.0)
    good = _lines(freqs, response)

    nan = list(good)
    nan[20] = f"{freqs[20]:.9e} nan"

    out_of_order = list(good)
    out_of_order[10], out_of_order[11] = out_of_order[11], out_of_order[10]

    # Last line cut after the frequency column
    truncated = good[:-1] + [good[-1].split()[0]]

    rising = np.geomspace(1.0e6, 1.8e6, 30)
    cut_high = np.geomspace(1.6e6, 2.05e6, 30)
    cut_low = np.geomspace(1.95e6, 2.5e6, 30)

    return {
        "good.txt": good,
        "good_complex.txt": _lines(freqs, response, complex_columns=True),
        "nan.txt": nan,
        "out_of_order.txt": out_of_order,
        "truncated.txt": truncated,
        "empty.txt": [],
        "no_peak.txt": _lines(rising, bandpass(rising, 2.0e6, 10.0)),
        "no_upper.txt": _lines(cut_high, bandpass(cut_high, 2.0e6, 10.0)),
        "no_lower.txt": _lines(cut_low, bandpass(cut_low, 2.0e6, 10.0)),
    }


def case_text(lines):
    return "".join(line + "\n" for line in lines)


def write_cases(directory):
    for name, lines in cases().items():
        (Path(directory) / name).write_text(case_text(lines))


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
