# ---------------------------------------------------------------
# offpeak.py  the response at full scale 5 % either side of f0
# ---------------------------------------------------------------
"""The whole filter, trimmed as in production test (27 C, 3.3 V) and
moved to the corner's condition, takes a tone of 20 uA (SIGNOFF_IPEAK
if set) at f0 - 5 % and at f0 + 5 %, two transients in one session.
Each gain is set against the small-signal gain at the same frequency,
codes and condition, from one .ac sweep of the same session. The bench
prints the change at each tone and the larger of the two in % as
offpeak_change_pct: a peak that moves or sharpens with the signal shows
there. The change at f0 itself (the compression of the gain that a
damping growing with the swing gives) is printed by the thd bench, whose
tone is at f0, as centre_change_pct; make shares takes all three tones.

The trim's own sweeps are taken at 27 C and 3.3 V, so at the slow and
fast corners they would add the drift of f0 with temperature and supply
to the ratio; the one .ac sweep at the corner's condition keeps the two
gains at the same condition."""

import os

import numpy as np

from trim.runner import trim

from .filter import F0_TARGET, TRIM_TEMP, TRIM_VDD, Corner, figure, open_die, print_cpu, print_trim
from .sweep import small_signal, tone_gain

PEAK = 20e-6
TONES = {"low": 0.95 * F0_TARGET, "centre": F0_TARGET, "high": 1.05 * F0_TARGET}
OFF_F0 = ("low", "high")


def gains(session, peak, name="offpeak", sides=tuple(TONES)):
    """Large- and small-signal gain at each tone of sides, at the session's
    codes and condition; the files written take the name, so that several
    dies can share a folder."""
    freqs, mags = small_signal(session, 0.9 * F0_TARGET, 1.1 * F0_TARGET, f"{name}_small_signal")
    return {side: (tone_gain(session, peak, TONES[side], f"{name}_{side}"),
                   float(np.interp(TONES[side], freqs, mags)))
            for side in sides}


def main():
    corner = Corner()
    peak = float(os.environ.get("SIGNOFF_IPEAK", PEAK))

    session, die = open_die(corner, "offpeak", [f"IIN 0 iin dc 0 ac 1 sin(0 {peak} {TONES['low']})"],
                            vdd=TRIM_VDD, temp=TRIM_TEMP)
    with session:
        result = trim(die)
        die.condition(corner.vdd, corner.temp)
        measured = gains(session, peak, sides=OFF_F0)

    print_trim(result)
    changes = {}
    for side, (large, small) in measured.items():
        changes[side] = 100 * (large / small - 1)
        figure(f"tone_{side}_mhz", TONES[side] / 1e6)
        figure(f"gain_{side}", large)
        figure(f"small_signal_gain_{side}", small)
        figure(f"change_{side}_pct", changes[side])
    figure("offpeak_change_pct", max(abs(changes[side]) for side in OFF_F0))
    print_cpu()


if __name__ == "__main__":
    main()
