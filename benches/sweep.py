# ---------------------------------------------------------------
# sweep.py  large-signal gain of the trimmed filter at one tone
# ---------------------------------------------------------------
"""One tone of SIGNOFF_IPEAK at SIGNOFF_FREQ through the whole filter,
trimmed as in production test and measured at the corner's condition.
It prints the gain over whole cycles and the small-signal gain at the
same frequency from an .ac sweep of the same session at the chosen codes
and the corner's condition, so that a run at each amplitude and
frequency shows how far the response at full scale departs from the
small-signal one."""

import os

import numpy as np

from trim.measure import read_magnitudes
from trim.runner import trim

from .filter import TRIM_TEMP, TRIM_VDD, Corner, figure, open_die, print_cpu, print_trim
from .spectrum import amplitude, read_wave, window

SETTLE = 20e-6
CYCLES = 20


def small_signal(session, low, high, name="small_signal"):
    """Frequencies and magnitudes of one .ac sweep at the session's codes and condition."""
    path = session.deck.parent / f"{name}.txt"
    session.run(f"ac lin 41 {low} {high}", f"wrdata {path.name} mag(i(vout))")
    return read_magnitudes(path)


def gain_at(session, frequency):
    """Small-signal gain at one frequency, at the session's codes and condition."""
    session.run(f"ac lin 1 {frequency:.9g} {frequency:.9g}")
    return session.value("mag(i(vout))")


def tone_gain(session, peak, tone, name):
    """Gain of one tone into iin over CYCLES whole cycles from SETTLE: the
    deck's source IIN takes the tone's amplitude and frequency first."""
    session.run(f"alter @iin[sin] = [ 0 {peak} {tone} ]")
    session.run(f"tran 5n {SETTLE + CYCLES / tone} {SETTLE} 5n", "linearize i(vout)",
                f"wrdata {name}.txt i(vout)")
    time, (current,) = read_wave(session.deck.parent / f"{name}.txt")
    time, current = window(time, current, SETTLE, CYCLES, tone)
    return amplitude(time, current, tone) / peak


def main():
    corner = Corner()
    peak = float(os.environ["SIGNOFF_IPEAK"])
    tone = float(os.environ["SIGNOFF_FREQ"])

    session, die = open_die(corner, "sweep", [f"IIN 0 iin dc 0 ac 1 sin(0 {peak} {tone})"],
                            vdd=TRIM_VDD, temp=TRIM_TEMP)
    with session:
        result = trim(die)
        # the small-signal gain at the tone, at the codes and condition of the tone
        die.condition(corner.vdd, corner.temp)
        small = float(np.interp(tone, *small_signal(session, 0.9 * tone, 1.1 * tone)))
        large = tone_gain(session, peak, tone, "sweep")

    print_trim(result)
    figure("tone_mhz", tone / 1e6)
    figure("gain", large)
    figure("small_signal_gain", small)
    figure("gain_change_pct", 100 * (large / small - 1))
    print_cpu()


if __name__ == "__main__":
    main()
