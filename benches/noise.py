# ---------------------------------------------------------------
# noise.py  dynamic range of the trimmed filter from .noise
# ---------------------------------------------------------------

import math
import re

import numpy as np

from trim.measure import MeasureError, check_sweep, read_table
from trim.runner import SessionError, trim

from .filter import F0_TARGET, TRIM_TEMP, TRIM_VDD, Corner, figure, open_die, print_cpu, print_trim
from .sweep import gain_at, tone_gain

PEAK              = 20e-6
BAND              = 200e3
MARGIN            = 50e3
POINTS_PER_DECADE = 1000
AGREEMENT         = 0.02

# The output current is sensed at 1 V/A, because .noise wants a voltage output.
# IIN carries the tone's sin, which tone_gain alters and .ac and .noise ignore.
SOURCES = [
    f"IIN     0        iin      dc 0 ac 1 sin(0 {PEAK:g} {F0_TARGET:g})",
    "HSENSE  sense    0        VOUT 1",
]

SPECTRUM = "Noise Spectral Density Curves"
SUMMARY  = "Integrated Noise"
PLOT     = re.compile(r"^\s*(?:Current\s+)?(noise\d+)\s.*\((.+)\)\s*$")
TOTAL    = re.compile(r"^(onoise_total\S*) = (\S+)\s*$")
POLY     = re.compile(r"onoise_total_n\.\S+\.nr1")


class NoiseError(ValueError):
    pass


# ---------------------------------------------------------------
# spectrum checks
# ---------------------------------------------------------------

def check_spectrum(freqs, density):
    """The checks of a trim sweep: shapes, finite values, rising frequencies, positive values."""
    try:
        check_sweep(freqs, density)
    except MeasureError as error:
        raise NoiseError(str(error)) from None


# ---------------------------------------------------------------
# band noise and dynamic range
# ---------------------------------------------------------------

def band_noise(freqs, density, low, high):
    """rms of a noise density (per root hertz) from low to high, in the density's unit."""
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    check_spectrum(freqs, density)
    if not low < high:
        raise NoiseError(f"band edges out of order: {low:.6g} to {high:.6g} Hz")
    if low < freqs[0] or high > freqs[-1]:
        raise NoiseError(f"band {low:.6g} to {high:.6g} Hz outside the sweep "
                         f"{freqs[0]:.6g} to {freqs[-1]:.6g} Hz")

    # Trapezoids on the power density, which is interpolated at both edges
    power = density**2
    inside = (freqs > low) & (freqs < high)
    f = np.concatenate(([low], freqs[inside], [high]))
    p = np.concatenate(([np.interp(low, freqs, power)], power[inside], [np.interp(high, freqs, power)]))
    return math.sqrt(float(np.sum(np.diff(f) * (p[1:] + p[:-1]) / 2.0)))


def dynamic_range_db(peak, gain, noise):
    """A sine of this input peak through this gain, in rms, over the rms noise."""
    for name, value in (("peak", peak), ("gain", gain), ("noise", noise)):
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"{name} must be positive and finite, got {value}")
    return 20.0 * math.log10(peak * gain / math.sqrt(2.0) / noise)


def signal_figures(peak, large, small, noise):
    """Dynamic range of the tone at full scale (dr_db) beside that of the
    .ac gain at the same frequency, and the gain's change between them."""
    dr_db = dynamic_range_db(peak, large, noise)
    dr_small_signal_db = dynamic_range_db(peak, small, noise)
    return {
        "gain":               large,
        "small_signal_gain":  small,
        "gain_change_pct":    100.0 * (large / small - 1.0),
        "dr_small_signal_db": dr_small_signal_db,
        "dr_db":              dr_db,
    }


# ---------------------------------------------------------------
# ngspice wrdata files
# ---------------------------------------------------------------

def read_spectrum(path):
    try:
        data = read_table(path, widths=(2,))
        check_sweep(data[:, 0], data[:, 1])
    except MeasureError as error:
        raise NoiseError(str(error) if str(error).startswith(str(path)) else f"{path}: {error}") from None
    return data[:, 0], data[:, 1]


# ---------------------------------------------------------------
# ngspice analyses
# ---------------------------------------------------------------

def newest_plot(listing, kind):
    """Name of the newest plot of this kind in a `setplot` listing."""
    for line in listing:
        match = PLOT.match(line)
        if match and match.group(2) == kind:
            return match.group(1)
    raise SessionError(f"no plot of {kind} after the noise analysis")


def summary_totals(printed):
    """Output noise over the sweep, and the poly resistors' share as a power, from `print all`."""
    totals = {match.group(1): float(match.group(2)) for line in printed if (match := TOTAL.match(line))}
    if "onoise_total" not in totals:
        raise SessionError("no onoise_total in the noise summary")

    # Every kit resistor (rsil, rppd, rhigh) is one r3_cmc device named nr1
    poly = [value for name, value in totals.items() if POLY.fullmatch(name)]
    if not poly:
        raise SessionError("no poly resistor in the noise summary")
    return totals["onoise_total"], sum(value**2 for value in poly)


def output_noise(session, low, high):
    """Output noise density over a sweep around low..high and the summary's totals."""
    # The die saves i(vout) alone, which would leave .noise with nothing to save
    printed = session.run("save all",
                          f"noise v(sense) iin dec {POINTS_PER_DECADE} {low - MARGIN:.9g} "
                          f"{high + MARGIN:.9g} 1")
    # KLU gives wrong .noise results, so a session that picked it is refused
    if any("klu" in line.lower() for line in printed):
        raise SessionError("the noise analysis ran on KLU; it needs the default solver")

    plots = session.run("setplot")
    path = session.deck.parent / "noise.txt"
    session.run(f"setplot {newest_plot(plots, SPECTRUM)}", f"wrdata {path.name} onoise_spectrum")
    freqs, density = read_spectrum(path)

    total, poly_power = summary_totals(session.run(f"setplot {newest_plot(plots, SUMMARY)}", "print all"))
    return freqs, density, total, poly_power


# ---------------------------------------------------------------
# bench
# ---------------------------------------------------------------

def main():
    corner = Corner()

    # trimmed as in production test, then moved to the row's condition
    session, die = open_die(corner, "noise", SOURCES, vdd=TRIM_VDD, temp=TRIM_TEMP)
    with session:
        result = trim(die)
        die.condition(corner.vdd, corner.temp)
        low, high = result.f0 - BAND / 2, result.f0 + BAND / 2

        # The signal is a tone at full scale, because the gain at f0 compresses
        # there. Its transient runs before .noise, whose save all would keep
        # every vector of it.
        small = gain_at(session, F0_TARGET)
        large = tone_gain(session, PEAK, F0_TARGET, "noise_tone")
        freqs, density, total, poly_power = output_noise(session, low, high)

    # The sweep's own total checks the file and the integration
    whole = band_noise(freqs, density, freqs[0], freqs[-1])
    if abs(whole / total - 1.0) > AGREEMENT:
        raise NoiseError(f"integrated sweep {whole:.6g} A against ngspice's total {total:.6g} A")
    if not poly_power > 0:
        raise NoiseError("the poly resistors make no noise in .noise")

    noise = band_noise(freqs, density, low, high)
    print_trim(result)
    figure("tone_mhz", F0_TARGET / 1e6)
    figure("noise_na", noise * 1e9)
    figure("poly_noise_pct", 100 * poly_power / total**2)
    for name, value in signal_figures(PEAK, large, small, noise).items():
        figure(name, value)
    print_cpu()


if __name__ == "__main__":
    main()
