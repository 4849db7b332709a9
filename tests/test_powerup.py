# ---------------------------------------------------------------
# test_powerup.py  the power-up bench's reading of its waveforms
# ---------------------------------------------------------------

import numpy as np
import pytest

from benches.powerup import PowerupError, reading, started

TIME = np.linspace(0.0, 10e-6, 101)


def test_highest_group_and_time_above():
    # one group peaks at 1.5 V over 2 us, the other stays at 0.8 V
    high = np.where((TIME > 3e-6) & (TIME <= 5e-6), 1.5, 0.9)
    low = np.full_like(TIME, 0.8)
    got = reading(TIME, {"cross": high, "output": low}, limit=1.2)
    assert got.group == "cross"
    assert got.highest == pytest.approx(1.5)
    assert 3e-6 < got.at <= 5e-6
    assert got.above == pytest.approx(2e-6, rel=1e-6)


def test_no_time_above_when_under_the_limit():
    got = reading(TIME, {"cross": np.full_like(TIME, 1.1)}, limit=1.2)
    assert got.above == 0
    assert got.highest == pytest.approx(1.1)


@pytest.mark.parametrize("waves", [
    {},
    {"cross": np.full(5, 1.0)},
    {"cross": np.where(TIME > 5e-6, np.nan, 1.0)},
])
def test_bad_waveforms_fail(waves):
    with pytest.raises(PowerupError):
        reading(TIME, waves)


def test_a_macro_that_never_started_is_not_read_as_started():
    states = [np.zeros_like(TIME)] * 4
    ok, lowest, _ = started(TIME, states, dvbe_end=1e-6, dvbe_design=54.75e-3)
    assert not ok
    assert lowest == 0


def test_started_needs_both_the_reference_and_the_state_nodes():
    up = [np.full_like(TIME, 0.58)] * 4
    assert started(TIME, up, 54.9e-3, 54.75e-3)[0]
    # the reference off by 20 % fails even with the state nodes up
    assert not started(TIME, up, 44e-3, 54.75e-3)[0]
    # a node still low at the end fails even with the reference right
    late = up[:3] + [np.where(TIME > 9.5e-6, 0.2, 0.58)]
    assert not started(TIME, late, 54.9e-3, 54.75e-3)[0]
