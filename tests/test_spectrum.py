# ---------------------------------------------------------------
# test_spectrum.py  tone, THD and worst-case checks of the benches
# ---------------------------------------------------------------

import math

import numpy as np
import pytest

from benches.filter import worst_error
from benches.spectrum import SpectrumError, amplitude, harmonics, read_wave, thd, window

F = 2.0e6
STEP = 5e-9


def wave(levels, stop=30e-6, offset=0.0):
    time = np.arange(0.0, stop + STEP / 2, STEP)
    signal = offset + sum(level * np.sin(2 * math.pi * (k + 1) * F * time + 0.3 * k)
                          for k, level in enumerate(levels))
    return time, signal


# ---------------------------------------------------------------
# amplitudes and THD
# ---------------------------------------------------------------

def test_amplitude_of_each_harmonic():
    time, signal = wave([20e-6, 0.2e-6, 0.1e-6], offset=3e-6)
    time, signal = window(time, signal, 20e-6, 10, F)
    levels = harmonics(time, signal, F, 4)
    assert levels == pytest.approx([20e-6, 0.2e-6, 0.1e-6, 0.0], abs=1e-12)


def test_thd_known_answer():
    # 2 % and 1 % harmonics: sqrt(5) %, not 3 % and not half of it
    assert thd([20e-6, 0.4e-6, 0.2e-6]) == pytest.approx(math.sqrt(5), rel=1e-9)


def test_two_tones_apart():
    time, _ = wave([0.0])
    signal = 7e-6 * np.sin(math.pi * F * time) + 3e-6 * np.cos(2 * math.pi * F * time)
    time, signal = window(time, signal, 10e-6, 10, F / 2)
    assert amplitude(time, signal, F) == pytest.approx(3e-6, rel=1e-6)
    assert amplitude(time, signal, F / 2) == pytest.approx(7e-6, rel=1e-6)


def test_window_takes_whole_cycles_from_start():
    time, signal = wave([1.0])
    time, signal = window(time, signal, 20e-6, 10, F)
    assert time[0] == pytest.approx(20e-6)
    assert len(time) == 1000


# ---------------------------------------------------------------
# garbled runs
# ---------------------------------------------------------------

def test_window_too_long_fails():
    time, signal = wave([1.0], stop=24e-6)
    with pytest.raises(SpectrumError, match="window needs"):
        window(time, signal, 20e-6, 10, F)


def test_uneven_steps_fail():
    time, signal = wave([1.0])
    time[100] += STEP / 3
    with pytest.raises(SpectrumError, match="not uniform"):
        window(time, signal, 20e-6, 10, F)


def test_time_out_of_order_fails():
    time, signal = wave([1.0])
    time[[10, 11]] = time[[11, 10]]
    with pytest.raises(SpectrumError, match="increasing"):
        window(time, signal, 20e-6, 10, F)


def test_no_fundamental_fails():
    with pytest.raises(SpectrumError):
        thd([0.0, 1e-6])


@pytest.mark.parametrize("text", ["", "1e-9 1e-6\n2e-9 nan\n3e-9 1e-6\n", "1e-9 1e-6\n2e-9\n",
                                  "time current\n1 2\n"])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(SpectrumError):
        read_wave(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpectrumError):
        read_wave(tmp_path / "none.txt")


def test_read_wave_splits_repeated_time_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("".join(f"{k}e-9 {k}e-6 {k}e-9 {-k}e-3\n" for k in range(5)))
    time, (first, second) = read_wave(path, columns=4)
    assert first[4] == pytest.approx(4e-6)
    assert second[4] == pytest.approx(-4e-3)


# ---------------------------------------------------------------
# worst case
# ---------------------------------------------------------------

@pytest.mark.parametrize("values", [{"a": 1.96e6, "b": 2.05e6}, {"b": 2.05e6, "a": 1.96e6}])
def test_worst_error_in_both_orders(values):
    key, error = worst_error(values, 2.0e6)
    assert key == "b"
    assert error == pytest.approx(2.5)


@pytest.mark.parametrize("values", [{"a": 9.0, "b": 10.5}, {"b": 10.5, "a": 9.0}])
def test_worst_error_below_target(values):
    key, error = worst_error(values, 10.0)
    assert key == "a"
    assert error == pytest.approx(10.0)
