# ---------------------------------------------------------------
# spectrum.py  tone amplitudes and THD from a transient
# ---------------------------------------------------------------

import math

import numpy as np


class SpectrumError(ValueError):
    pass


def read_wave(path, columns=2):
    """Time and one or more signals from an ngspice wrdata file of a linearized run."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpectrumError(f"{path}: cannot read: {error}") from None
    if data.shape[0] < 3 or data.shape[1] < columns:
        raise SpectrumError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                            f"expected at least 3 rows of {columns}")
    if not np.isfinite(data).all():
        raise SpectrumError(f"{path}: non-finite value")
    # wrdata repeats the time column before every further vector
    return data[:, 0], [data[:, k] for k in range(1, data.shape[1], 2)]


def window(time, signal, start, cycles, frequency):
    """The samples of whole cycles from start on; the step must be uniform."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise SpectrumError("time and signal shapes differ")
    steps = np.diff(time)
    if (steps <= 0).any():
        raise SpectrumError("time is not strictly increasing")
    step = float(np.median(steps))
    if np.abs(steps - step).max() > 1e-3 * step:
        raise SpectrumError("time step is not uniform; linearize the run first")

    stop = start + cycles / frequency
    if time[0] > start + step / 2 or time[-1] < stop - step / 2:
        raise SpectrumError(f"run covers {time[0]:.4g} to {time[-1]:.4g} s, "
                            f"window needs {start:.4g} to {stop:.4g} s")
    first = int(round((start - time[0]) / step))
    count = int(round(cycles / frequency / step))
    return time[first:first + count], signal[first:first + count]


def amplitude(time, signal, frequency):
    """Peak amplitude of one frequency over samples spanning whole cycles of it."""
    phase = 2.0 * math.pi * frequency * np.asarray(time)
    return 2.0 * abs(np.mean(np.asarray(signal) * np.exp(-1j * phase)))


def harmonics(time, signal, fundamental, count):
    """Peak amplitudes of the fundamental (index 0) and its next count - 1 harmonics."""
    return [amplitude(time, signal, k * fundamental) for k in range(1, count + 1)]


def thd(levels):
    """Total harmonic distortion in % of the first entry."""
    if levels[0] <= 0:
        raise SpectrumError("no fundamental")
    return 100.0 * math.sqrt(sum(level ** 2 for level in levels[1:])) / levels[0]
