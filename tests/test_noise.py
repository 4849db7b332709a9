# ---------------------------------------------------------------
# test_noise.py  band noise and dynamic range checks
# ---------------------------------------------------------------

import math

import numpy as np
import pytest

from benches.filter import F0_TARGET
from benches.noise import (MARGIN, PEAK, POINTS_PER_DECADE, SOURCES, SPECTRUM, SUMMARY, NoiseError,
                           band_noise, dynamic_range_db, newest_plot, read_spectrum, signal_figures,
                           summary_totals)
from benches.spectrum import SpectrumError
from benches.sweep import CYCLES, SETTLE, tone_gain
from trim.runner import SessionError

F0 = 2.0e6
BAND = 200e3
LOW, HIGH = F0 - BAND / 2, F0 + BAND / 2

# the bench's own sweep
SWEEP = np.logspace(math.log10(LOW - MARGIN), math.log10(HIGH + MARGIN),
                    int(POINTS_PER_DECADE * math.log10((HIGH + MARGIN) / (LOW - MARGIN))) + 1)


def lorentzian(freqs, density, width):
    return density / np.sqrt(1.0 + (2.0 * (freqs - F0) / width) ** 2)


def wrdata(path, freqs, density):
    path.write_text("".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(freqs, density)))
    return path


# ---------------------------------------------------------------
# Band integration
# ---------------------------------------------------------------

def test_flat_density():
    density = np.full_like(SWEEP, 4e-12)
    assert band_noise(SWEEP, density, LOW, HIGH) == pytest.approx(4e-12 * math.sqrt(BAND), rel=1e-9)


def test_sloped_density_off_grid_edges():
    # Power rising linearly with frequency integrates exactly, edges included
    slope = 3e-30
    density = np.sqrt(slope * SWEEP)
    low, high = 1.9123e6, 2.0871e6
    exact = math.sqrt(slope * (high**2 - low**2) / 2.0)

    assert band_noise(SWEEP, density, low, high) == pytest.approx(exact, rel=1e-9)
    assert band_noise(SWEEP, density, low - 20e3, high - 20e3) < exact * 0.995


def test_coarse_sweep_edges():
    # Each edge interval is a large share of the band, so a swapped edge value shows
    slope = 3e-30
    freqs = np.array([1.5e6, 2.0e6, 2.5e6])
    exact = math.sqrt(slope * (2.3e6**2 - 1.6e6**2) / 2.0)
    assert band_noise(freqs, np.sqrt(slope * freqs), 1.6e6, 2.3e6) == pytest.approx(exact, rel=1e-9)


def test_passband_of_q10_filter():
    # A Lorentzian's power over its own -3 dB band is pi/4 of density squared times the width
    density = lorentzian(SWEEP, 5e-12, BAND)
    expected = 5e-12 * math.sqrt(math.pi * BAND / 4.0)

    assert band_noise(SWEEP, density, LOW, HIGH) == pytest.approx(expected, rel=1e-4)
    assert band_noise(SWEEP, 2.0 * density, LOW, HIGH) == pytest.approx(2.0 * expected, rel=1e-4)


def test_whole_sweep():
    density = np.full_like(SWEEP, 1e-12)
    width = SWEEP[-1] - SWEEP[0]
    assert band_noise(SWEEP, density, SWEEP[0], SWEEP[-1]) == pytest.approx(1e-12 * math.sqrt(width), rel=1e-9)


# ---------------------------------------------------------------
# Dynamic range
# ---------------------------------------------------------------

def test_dynamic_range_known_answer():
    # 20 uA peak at a gain of 2 is 28.28 uA rms, 60 dB over 28.28 nA rms
    signal = 20e-6 * 2.0 / math.sqrt(2.0)
    assert dynamic_range_db(20e-6, 2.0, signal / 1000.0) == pytest.approx(60.0, abs=1e-9)
    assert dynamic_range_db(20e-6, 1.0, signal / 1000.0) == pytest.approx(60.0 - 20 * math.log10(2.0), abs=1e-9)


def test_doubled_density_costs_6_db():
    density = lorentzian(SWEEP, 5e-12, BAND)
    single = dynamic_range_db(20e-6, 2.0, band_noise(SWEEP, density, LOW, HIGH))
    double = dynamic_range_db(20e-6, 2.0, band_noise(SWEEP, 2.0 * density, LOW, HIGH))
    assert single - double == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("peak, gain, noise", [
    (20e-6, 2.0, 0.0),
    (20e-6, 2.0, -1e-9),
    (20e-6, math.nan, 1e-9),
    (0.0, 2.0, 1e-9),
    (20e-6, 2.0, math.inf),
])
def test_dynamic_range_bad_input(peak, gain, noise):
    with pytest.raises(NoiseError, match="positive and finite"):
        dynamic_range_db(peak, gain, noise)


def test_compressed_tone_costs_its_share():
    # A tone 9 % below the .ac gain reads 0.82 dB less than the small-signal figure
    noise = 20e-6 * 1.6 / math.sqrt(2.0) / 1000.0
    figures = signal_figures(20e-6, 0.91 * 1.6, 1.6, noise)

    assert figures["dr_small_signal_db"] == pytest.approx(60.0, abs=1e-9)
    assert figures["dr_db"] == pytest.approx(60.0 + 20 * math.log10(0.91), abs=1e-9)
    assert figures["dr_small_signal_db"] - figures["dr_db"] == pytest.approx(0.8192, abs=1e-4)
    assert figures["gain_change_pct"] == pytest.approx(-9.0, abs=1e-9)
    assert (figures["gain"], figures["small_signal_gain"]) == (0.91 * 1.6, 1.6)


@pytest.mark.parametrize("large, small", [(0.0, 1.6), (math.nan, 1.6), (1.5, 0.0), (1.5, -1.6)])
def test_bad_gains(large, small):
    with pytest.raises(NoiseError, match="positive and finite"):
        signal_figures(20e-6, large, small, 1e-8)


# ---------------------------------------------------------------
# Tone at full scale
# ---------------------------------------------------------------

class ToneSession:
    """Stands in for ngspice: the transient writes a linearized sine of
    the given gain, or nothing."""

    def __init__(self, folder, gain, write=True):
        self.deck = folder / "noise.sp"
        self.gain = gain
        self.write = write
        self.commands = []

    def run(self, *commands):
        self.commands += commands
        for command in commands:
            if command.startswith("wrdata ") and self.write:
                time = np.arange(0.0, SETTLE + CYCLES / F0_TARGET + 2.5e-9, 5e-9)
                current = self.gain * PEAK * np.sin(2 * math.pi * F0_TARGET * time + 0.3) + 1e-7
                wrdata(self.deck.parent / command.split()[1], time, current)
        return []


def test_deck_declares_the_tone():
    # tone_gain alters IIN's sin, so the deck's source must carry one
    words = SOURCES[0].lower().split()
    assert words[:4] == ["iin", "0", "iin", "dc"]
    assert "ac" in words and f"sin(0 {PEAK:g} {F0_TARGET:g})" in SOURCES[0]


def test_tone_gain_of_the_bench(tmp_path):
    session = ToneSession(tmp_path, 1.43)
    assert tone_gain(session, PEAK, F0_TARGET, "noise_tone") == pytest.approx(1.43, rel=1e-6)
    assert session.commands[0] == f"alter @iin[sin] = [ 0 {PEAK} {F0_TARGET} ]"
    assert (tmp_path / "noise_tone.txt").is_file()


def test_missing_tone_fails(tmp_path):
    with pytest.raises(SpectrumError, match="cannot read"):
        tone_gain(ToneSession(tmp_path, 1.43, write=False), PEAK, F0_TARGET, "noise_tone")


# ---------------------------------------------------------------
# Band outside the sweep and garbled spectra
# ---------------------------------------------------------------

@pytest.mark.parametrize("low, high, message", [
    (SWEEP[0] - 1.0, HIGH, "outside the sweep"),
    (LOW, SWEEP[-1] + 1.0, "outside the sweep"),
    (3.0e6, 3.2e6, "outside the sweep"),
    (HIGH, LOW, "out of order"),
    (LOW, LOW, "out of order"),
])
def test_bad_band(low, high, message):
    density = np.full_like(SWEEP, 1e-12)
    with pytest.raises(NoiseError, match=message):
        band_noise(SWEEP, density, low, high)


def test_bad_arrays():
    density = np.full_like(SWEEP, 1e-12)

    with pytest.raises(NoiseError, match="shapes differ"):
        band_noise(SWEEP, density[:-1], LOW, HIGH)
    with pytest.raises(NoiseError, match="at least 3"):
        band_noise(SWEEP[:1], density[:1], LOW, HIGH)
    with pytest.raises(NoiseError, match="non-finite"):
        band_noise(SWEEP, np.where(np.arange(len(SWEEP)) == 40, np.nan, density), LOW, HIGH)
    with pytest.raises(NoiseError, match="not strictly increasing"):
        band_noise(SWEEP[::-1], density, LOW, HIGH)
    with pytest.raises(NoiseError, match="non-positive magnitude"):
        band_noise(SWEEP, np.where(np.arange(len(SWEEP)) == 40, -1e-12, density), LOW, HIGH)


def test_read_spectrum(tmp_path):
    density = lorentzian(SWEEP, 5e-12, BAND)
    freqs, read = read_spectrum(wrdata(tmp_path / "noise.txt", SWEEP, density))

    assert np.allclose(freqs, SWEEP, rtol=1e-9)
    assert np.allclose(read, density, rtol=1e-9)
    assert band_noise(freqs, read, LOW, HIGH) == pytest.approx(5e-12 * math.sqrt(math.pi * BAND / 4.0), rel=1e-4)


def garbled():
    good = [f" {f:.9e}\t{1e-12:.9e}\t" for f in SWEEP[:20]]
    swapped = list(good)
    swapped[5], swapped[6] = swapped[6], swapped[5]
    return {
        "empty": ([], "empty file"),
        "blank": (["", "   "], "empty file"),
        "nan": (good[:7] + [f" {SWEEP[7]:.9e}\tnan"] + good[8:], "non-finite"),
        "out_of_order": (swapped, "not strictly increasing"),
        "truncated": (good[:-1] + [good[-1].split()[0]], "1 column\\(s\\), expected 2"),
        "complex": ([line + " 0.0" for line in good], "3 column\\(s\\), expected 2"),
        "text": (good[:3] + ["Error: no such vector onoise_spectrum"] + good[3:], "non-numeric"),
    }


@pytest.mark.parametrize("name", list(garbled()))
def test_garbled_file(tmp_path, name):
    lines, message = garbled()[name]
    path = tmp_path / f"{name}.txt"
    path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(NoiseError, match=message):
        read_spectrum(path)


def test_missing_file(tmp_path):
    with pytest.raises(NoiseError, match="cannot read"):
        read_spectrum(tmp_path / "absent.txt")


# ---------------------------------------------------------------
# ngspice listings
# ---------------------------------------------------------------

def test_newest_noise_plots():
    # Plot numbers run on after the trim's .ac plots, so they are read, not assumed
    listing = [
        "List of plots available:",
        "",
        "Current noise13\tnickel-ifband noise (Integrated Noise)",
        "\tnoise12\tnickel-ifband noise (Noise Spectral Density Curves)",
        "\tnoise2\tnickel-ifband noise (Integrated Noise)",
        "\tnoise1\tnickel-ifband noise (Noise Spectral Density Curves)",
        "\tac11\tnickel-ifband noise (AC Analysis)",
        "\tconst\tConstant values (constants)",
    ]
    assert newest_plot(listing, SPECTRUM) == "noise12"
    assert newest_plot(listing, SUMMARY) == "noise13"
    with pytest.raises(SessionError, match="no plot of Integrated Noise"):
        newest_plot(listing[5:], SUMMARY)


def test_summary_totals():
    printed = [
        "onoise_total = 5.0000000000e-09",
        "onoise_total_n.xdut.xdacf.xrp1a.nr1 = 3.0000000000e-10",
        "onoise_total_n.xdut.xdacf.xrp1a.nr1_body thermal noise = 2.9000000000e-10",
        "onoise_total_n.xdut.xptat.xr.xr2.nr1 = 4.0000000000e-10",
        "onoise_total_n.xdut.xcore.xmcol.nsg13_hv_nmos = 1.0000000000e-09",
        "inoise_total_n.xdut.xptat.xr.xr2.nr1 = 7.0000000000e-07",
    ]
    total, poly_power = summary_totals(printed)
    assert total == 5e-9
    assert poly_power == pytest.approx(25e-20, rel=1e-12)

    with pytest.raises(SessionError, match="no poly resistor"):
        summary_totals(printed[:1] + printed[4:])
    with pytest.raises(SessionError, match="no onoise_total"):
        summary_totals(printed[1:])
