# ---------------------------------------------------------------
# test_trim.py  measurement and trim search checks
# ---------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from trim.runner import F0_PINS, Q_PINS, Die, trim
from trim.measure import MeasureError, measure, read_sweep
from trim.search import nearest, search

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
from make_cases import bandpass, case_text, cases  # noqa: E402

SWEEP = np.geomspace(1.0e6, 4.0e6, 200)


def tilted(freqs, f0, q, pole):
    return np.abs(bandpass(freqs, f0, q)) / (1.0 + (freqs / pole) ** 2)


def reference_edges(response, low, high):
    dense = np.geomspace(low, high, 2_000_001)
    p = int(np.argmax(response(dense)))
    level = response(dense[p]) / math.sqrt(2.0)

    def bisect(a, b):
        for _ in range(100):
            m = math.sqrt(a * b)
            if (response(m) - level) * (response(a) - level) > 0:
                a = m
            else:
                b = m
        return math.sqrt(a * b)

    return dense[p], bisect(low, dense[p]), bisect(dense[p], high)


# ---------------------------------------------------------------
# Measurement on synthetic sweeps
# ---------------------------------------------------------------

@pytest.mark.parametrize("f0, q, gain", [(2.0e6, 10.0, 1.0), (1.9e6, 7.0, 0.3), (2.3e6, 14.0, 4.0)])
def test_second_order_bandpass(f0, q, gain):
    result = measure(SWEEP, np.abs(bandpass(SWEEP, f0, q, gain)))

    assert result.f0 == pytest.approx(f0, rel=1e-3)
    assert result.q == pytest.approx(q, rel=1e-2)
    assert result.peak == pytest.approx(gain, rel=1e-2)
    assert result.f_low < f0 < result.f_high


def test_asymmetric_response():
    response = lambda f: tilted(np.asarray(f), 2.0e6, 4.0, 1.2e6)
    f_peak, f_low, f_high = reference_edges(response, 1.0e6, 4.0e6)
    f0 = math.sqrt(f_low * f_high)
    q = f0 / (f_high - f_low)

    # The edges are far from mirror images about the peak
    assert abs(f_peak / f0 - 1.0) > 2e-2
    assert abs(f_peak**2 / f_low / f_high - 1.0) > 4e-2

    result = measure(SWEEP, response(SWEEP))
    assert result.f_low == pytest.approx(f_low, rel=1e-3)
    assert result.f_high == pytest.approx(f_high, rel=1e-3)
    assert result.f0 == pytest.approx(f0, rel=1e-3)
    assert result.q == pytest.approx(q, rel=1e-2)


@pytest.mark.parametrize("name", ["good.txt", "good_complex.txt"])
def test_read_sweep(name):
    result = measure(*read_sweep(CASES / name))

    assert result.f0 == pytest.approx(2.0e6, rel=1e-3)
    assert result.q == pytest.approx(10.0, rel=1e-2)


def test_case_files_current():
    for name, lines in cases().items():
        assert (CASES / name).read_text() == case_text(lines), name
        assert len(lines) < 50


# ---------------------------------------------------------------
# Garbled sweeps
# ---------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("nan.txt", "non-finite"),
    ("out_of_order.txt", "not strictly increasing"),
    ("truncated.txt", "1 column\\(s\\), expected 2 or 3"),
    ("empty.txt", "empty"),
    ("no_peak.txt", "no peak inside"),
    ("no_upper.txt", "no upper -3 dB"),
    ("no_lower.txt", "no lower -3 dB"),
])
def test_garbled_file(name, message):
    with pytest.raises(MeasureError, match=message):
        read_sweep(CASES / name)


def test_bad_arrays():
    mags = np.abs(bandpass(SWEEP, 2.0e6, 10.0))

    with pytest.raises(MeasureError, match="at least 3"):
        measure(SWEEP[:2], mags[:2])
    with pytest.raises(MeasureError, match="non-positive magnitude"):
        measure(SWEEP, np.where(np.arange(200) == 5, 0.0, mags))
    with pytest.raises(MeasureError, match="non-finite"):
        measure(np.where(np.arange(200) == 7, np.inf, SWEEP), mags)
    with pytest.raises(MeasureError, match="shapes differ"):
        measure(SWEEP, mags[:-1])


def test_mixed_columns(tmp_path):
    path = tmp_path / "mixed.txt"
    path.write_text("1e6 0.1 0.0\n2e6 1.0\n3e6 0.1 0.0\n")
    with pytest.raises(MeasureError, match="earlier lines have 3"):
        read_sweep(path)


def test_command_line():
    command = [sys.executable, "-m", "trim.measure"]
    root = Path(__file__).parent.parent

    good = subprocess.run(command + [str(CASES / "good.txt")], cwd=root, capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.startswith("f0 = 2.0000")
    assert "q = 9.99" in good.stdout

    bad = subprocess.run(command + [str(CASES / "no_upper.txt")], cwd=root, capture_output=True, text=True)
    assert bad.returncode == 1
    assert "no upper -3 dB" in bad.stderr


# ---------------------------------------------------------------
# Nearest-code selection
# ---------------------------------------------------------------

@pytest.mark.parametrize("order", [(39, 40), (40, 39)])
def test_nearest_either_order(order):
    errors = {39: -0.0054, 40: +0.0036}
    values = {code: 2.0e6 * (1.0 + errors[code]) for code in order}
    assert nearest(values, 2.0e6) == 40


def test_nearest_falls_below_target():
    assert nearest({4: 10.3, 5: 9.9}, 10.0) == 5


# ---------------------------------------------------------------
# Trim search
# ---------------------------------------------------------------

def die(offset, q_untrimmed=10.0):
    k = 1.864e6 / (offset + 32)
    calls = []

    def measure_at(f0_code, q_code):
        calls.append((f0_code, q_code))
        return k * (offset + f0_code), q_untrimmed * (14 + 6) / (14 + q_code)

    return measure_at, calls


@pytest.mark.parametrize("offset, approximated, expected", [(62, 38, 39), (72, 39, 40)])
def test_f0_search_ends_on_nearest(offset, approximated, expected):
    measure_at, calls = die(offset)
    result = search(measure_at)

    assert result.f0_code == expected
    assert list(result.f0_history) == [32, 48, 40, 36, 38, 39]
    assert len(calls) == len(set(calls))

    # The bit walk stops below the target, one code short of the nearest
    every_code = {code: measure_at(code, 6)[0] for code in range(64)}
    assert every_code[approximated] <= 2.0e6 < every_code[approximated + 1]
    assert nearest(every_code, 2.0e6) == expected != approximated


def test_low_q_die_ends_on_code_zero():
    measure_at, _ = die(72, q_untrimmed=7.0)
    result = search(measure_at)

    assert list(result.q_history) == [8, 4, 2, 1, 0]
    assert result.q_code == 0
    assert result.q == pytest.approx(10.0)


# Dies beyond each end of each code, on the DACs' laws: f0 = 2 MHz
# (62 + code)/(62 + need) and Q = 10 (9 + need)/(9 + code), so need is the
# code that would meet the target, outside 0 to 63 or 0 to 15 for a die
# the DAC cannot trim.

def law_die(f0_need=26.0, q_need=7.0):
    def measure_at(f0_code, q_code):
        return 2.0e6 * (62 + f0_code) / (62 + f0_need), 10.0 * (9 + q_need) / (9 + q_code)
    return measure_at


@pytest.mark.parametrize("which, need, code, railed, words", [
    ("f0", 72.0, 63, True, "F0CODE ran out at 63: f0 1.86567 MHz, still below"),
    ("f0", 63.5, 63, True, "F0CODE ran out at 63: f0 1.99203 MHz, still below"),
    ("f0", 63.0, 63, False, None),
    ("f0", -8.0, 0, True, "F0CODE ran out at 0: f0 2.29630 MHz, still above"),
    ("f0", 0.3, 0, False, None),
    ("q", 20.0, 15, True, "QCODE ran out at 15: Q 12.083, still above"),
    ("q", 15.0, 15, False, None),
    ("q", -5.0, 0, True, "QCODE ran out at 0: Q 4.444, still below"),
    ("q", 0.0, 0, False, None),
])
def test_code_at_either_end(which, need, code, railed, words):
    result = search(law_die(**{f"{which}_need": need}))
    assert getattr(result, f"{which}_code") == code
    assert (result.f0_railed, result.q_railed) == (railed and which == "f0", railed and which == "q")
    assert [words in line for line in result.railed()] == ([True] if railed else [])


@pytest.mark.parametrize("f0_need, q_need, status, failed", [
    (26.0, 7.0, 0, []),
    (63.5, 7.0, 0, []),                 # ran out, but 0.4 % from 2 MHz is inside the limit
    (72.0, 7.0, 1, ["f0 residual"]),
    (-8.0, 7.0, 1, ["f0 residual"]),
    (26.0, 20.0, 1, ["Q residual"]),
    (26.0, -5.0, 1, ["Q residual"]),
    (72.0, -5.0, 1, ["f0 residual", "Q residual"]),
])
def test_make_trim_fails_past_the_limits(f0_need, q_need, status, failed, capsys):
    from trim.__main__ import judge
    assert judge(search(law_die(f0_need, q_need))) == status
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("TRIM FAILED")]
    assert [any(word in line for line in printed) for word in failed] == [True] * len(failed)
    assert len(printed) == len(failed)


def test_sweep_failure_propagates():
    def measure_at(f0_code, q_code):
        raise MeasureError("no upper -3 dB point")

    with pytest.raises(MeasureError):
        search(measure_at)


class FakeSession:
    """Answers the runner's commands with synthetic sweeps of the codes it set."""

    def __init__(self, folder, law):
        self.deck = folder / "deck.sp"
        self.law = law
        self.levels = {}
        self.commands = []

    def run(self, *commands):
        for command in commands:
            self.commands.append(command)
            words = command.split()
            if words[0] == "alter" and words[1] in F0_PINS + Q_PINS:
                self.levels[words[1]] = float(words[-1])
            elif words[0] == "wrdata":
                f0_code = sum(1 << (5 - i) for i, pin in enumerate(F0_PINS) if self.levels[pin] > 1.5)
                q_code = sum(1 << (3 - i) for i, pin in enumerate(Q_PINS) if self.levels[pin] > 1.5)
                response = bandpass(SWEEP, *self.law(f0_code, q_code))
                np.savetxt(self.deck.parent / words[1],
                           np.column_stack([SWEEP, response.real, response.imag]))
        return []


def finding_5_law(f0_code, q_code):
    k = 1.864e6 / (72 + 32)
    return k * (72 + f0_code), 7.0 * 20 / (14 + q_code)


def test_runner_trims_through_code_pins(tmp_path):
    session = FakeSession(tmp_path, finding_5_law)
    result = trim(Die(session, vdd=3.3, temp=27))
    assert (result.f0_code, result.q_code) == (40, 0)
    assert result.q == pytest.approx(10.0, rel=1e-2)

    # the die is left at the chosen codes, pins at the supply level or zero
    assert session.levels == {"vf0c5": 3.3, "vf0c4": 0.0, "vf0c3": 3.3, "vf0c2": 0.0,
                              "vf0c1": 0.0, "vf0c0": 0.0, "vq3": 0.0, "vq2": 0.0,
                              "vq1": 0.0, "vq0": 0.0}


def test_runner_follows_the_supply(tmp_path):
    session = FakeSession(tmp_path, finding_5_law)
    die = Die(session, vdd=3.3, temp=27)
    die.set_codes(63, 15)
    die.condition(3.0, 85)
    assert set(session.levels.values()) == {3.0}
    assert "option temp = 85" in session.commands
    assert "alter vsup dc = 3.0" in session.commands
