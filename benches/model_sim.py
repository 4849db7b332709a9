# ---------------------------------------------------------------
# model_sim.py  the SystemVerilog model run in Icarus
# ---------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np

from trim.measure import MeasureError, measure, read_table

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model/ifband.sv", ROOT / "model/ifband_drive.sv"]
STEP = 1.0e-9
PULSE_AMP = 1.0e-7       # A, far inside the linear range of a 4 uA splitter
PULSE_WIDTH = 20e-9
PULSE_STOP = 30e-6       # about 16 decay times at Q = 10
SWEEP = np.logspace(6, math.log10(4e6), 241)  # the trim's .ac grid, 400 a decade


class ModelError(RuntimeError):
    pass


def compile_model(folder, parameters, name="model"):
    """Builds the drive bench with these parameter values; returns the image."""
    image = Path(folder) / f"{name}.vvp"
    overrides = [f"-Pifband_drive.{key.upper()}={value:.9e}" for key, value in parameters.items()]
    result = subprocess.run(["iverilog", "-g2012", "-I", str(SOURCES[0].parent), "-o", str(image), *overrides,
                             *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise ModelError(f"iverilog: {(result.stderr or result.stdout).strip()}")
    return image


def run(image, name, **plusargs):
    """One run of the drive bench; returns time, input and output."""
    record = Path(image).parent / f"{name}.txt"
    args = [f"+{key}={value}" for key, value in plusargs.items()] + [f"+out={record}"]
    result = subprocess.run(["vvp", "-n", str(image), *args], capture_output=True, text=True)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise ModelError(f"vvp {name}: {(result.stdout + result.stderr).strip()[-400:]}")
    try:
        data = read_table(record, widths=(3,))
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if not np.isfinite(data).all():
        raise ModelError(f"{record}: non-finite samples")
    return data[:, 0], data[:, 1], data[:, 2]


def transfer(time, current_in, current_out, freqs=SWEEP):
    """Magnitude of the output over the input at each frequency, by DFT."""
    current_out = current_out - current_out[0]
    phase = np.exp(-2j * np.pi * np.outer(freqs, time))
    return np.abs(phase @ current_out) / np.abs(phase @ current_in)


def response(image, name="pulse"):
    """f0, Q and peak gain from the pulse response, as the trim reads an .ac sweep.

    A die drawn with mismatch starts away from its DC point and drifts by
    more than the pulse's ringing (tens of nA against about 5 nA), so the
    same run without the pulse is subtracted, which leaves the small-signal
    response around the drift."""
    settings = dict(width=PULSE_WIDTH, stop=PULSE_STOP, every=2)
    time, current_in, current_out = run(image, name, mode="pulse", amp=PULSE_AMP, **settings)
    _, _, drift = run(image, f"{name}_rest", mode="pulse", amp=0.0, **settings)
    return measure(SWEEP, transfer(time, current_in, current_out - drift))
