# ---------------------------------------------------------------
# measure.py  f0 and Q from one .ac sweep
# ---------------------------------------------------------------

import math
import sys
from dataclasses import dataclass

import numpy as np

HALF_POWER_DB = 10.0 * math.log10(2.0)


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Measurement:
    f0: float
    q: float
    peak: float
    f_low: float
    f_high: float


# ---------------------------------------------------------------
# Sweep checks
# ---------------------------------------------------------------

def check_sweep(freqs, mags):
    if freqs.ndim != 1 or freqs.shape != mags.shape:
        raise MeasureError(f"frequency and magnitude shapes differ: {freqs.shape} vs {mags.shape}")
    if len(freqs) < 3:
        raise MeasureError(f"sweep has {len(freqs)} points, at least 3 needed")

    bad = ~(np.isfinite(freqs) & np.isfinite(mags))
    if bad.any():
        i = int(np.argmax(bad))
        raise MeasureError(f"non-finite value at point {i}: f = {freqs[i]}, mag = {mags[i]}")

    if freqs[0] <= 0:
        raise MeasureError(f"non-positive frequency {freqs[0]} at point 0")
    steps = np.diff(freqs)
    if (steps <= 0).any():
        i = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"frequencies not strictly increasing at point {i}: "
                           f"{freqs[i - 1]} then {freqs[i]}")

    if (mags <= 0).any():
        i = int(np.argmax(mags <= 0))
        raise MeasureError(f"non-positive magnitude {mags[i]} at point {i}")


# ---------------------------------------------------------------
# Peak and -3 dB points
# ---------------------------------------------------------------

def _refine_peak(x, y, p):
    a, b, c = np.polyfit(x[p - 1:p + 2] - x[p], y[p - 1:p + 2], 2)
    if a >= 0:
        return y[p]
    vertex = min(max(-b / (2 * a), x[p - 1] - x[p]), x[p + 1] - x[p])
    return max(y[p], a * vertex**2 + b * vertex + c)


def _crossing(x, y, start, step, level):
    i = start
    while 0 <= i + step < len(y):
        j = i + step
        if y[j] < level:
            t = (level - y[i]) / (y[j] - y[i])
            return math.exp(x[i] + t * (x[j] - x[i]))
        i = j
    return None


def measure(freqs, mags):
    freqs = np.asarray(freqs, dtype=float)
    mags = np.asarray(mags, dtype=float)
    check_sweep(freqs, mags)

    x = np.log(freqs)
    y = 20.0 * np.log10(mags)
    p = int(np.argmax(y))
    if p == 0 or p == len(y) - 1:
        edge = "first" if p == 0 else "last"
        raise MeasureError(f"no peak inside the sweep: maximum at the {edge} point ({freqs[p]:.6g} Hz)")

    peak_db = _refine_peak(x, y, p)
    level = peak_db - HALF_POWER_DB
    if y[p] < level:
        raise MeasureError(f"sweep too coarse to resolve the peak at {freqs[p]:.6g} Hz")

    f_low = _crossing(x, y, p, -1, level)
    if f_low is None:
        raise MeasureError(f"no lower -3 dB point: sweep starts at {freqs[0]:.6g} Hz")
    f_high = _crossing(x, y, p, +1, level)
    if f_high is None:
        raise MeasureError(f"no upper -3 dB point: sweep ends at {freqs[-1]:.6g} Hz")

    f0 = math.sqrt(f_low * f_high)
    return Measurement(f0=f0, q=f0 / (f_high - f_low), peak=10.0 ** (peak_db / 20.0),
                       f_low=f_low, f_high=f_high)


# ---------------------------------------------------------------
# ngspice wrdata files
# ---------------------------------------------------------------

def read_table(path, widths=(2, 3)):
    """The numeric rows of an ngspice wrdata file, each of one of these widths."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from error

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric line {line.strip()!r}") from None
        if len(row) not in widths:
            expected = " or ".join(str(width) for width in widths)
            raise MeasureError(f"{path}:{number}: {len(row)} column(s), expected {expected}")
        if rows and len(row) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, earlier lines have {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: empty file, no data rows")
    return np.array(rows)


def read_magnitudes(path):
    """Frequencies and magnitudes of a wrdata sweep; a complex vector is
    written as real and imaginary columns."""
    data = read_table(path)
    return data[:, 0], data[:, 1] if data.shape[1] == 2 else np.hypot(data[:, 1], data[:, 2])


def read_sweep(path):
    freqs, mags = read_magnitudes(path)

    try:
        measure(freqs, mags)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return freqs, mags


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m trim.measure FILE", file=sys.stderr)
        return 2
    try:
        result = measure(*read_sweep(argv[0]))
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"f0 = {result.f0:.6e}")
    print(f"q = {result.q:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
