# ---------------------------------------------------------------
# tone.py  two-tone selectivity of the trimmed filter
# ---------------------------------------------------------------

import math

from trim.runner import trim

from .filter import TRIM_TEMP, TRIM_VDD, Corner, figure, open_die, print_cpu, print_trim
from .spectrum import amplitude, read_wave, window

INBAND = 2.0e6
OUTBAND = 1.0e6
TONE = 10e-6
SETTLE = 20e-6
CYCLES = 10


def main():
    corner = Corner()
    sources = [f"IIN 0 iin dc 0 ac 1 sin(0 {TONE} {INBAND})",
               f"IIN2 0 iin dc 0 sin(0 {TONE} {OUTBAND})"]
    # trimmed as in production test, then moved to the row's condition
    session, die = open_die(corner, "tone", sources, vdd=TRIM_VDD, temp=TRIM_TEMP)
    with session:
        result = trim(die)
        die.condition(corner.vdd, corner.temp)
        stop = SETTLE + CYCLES / OUTBAND
        session.run(f"tran 5n {stop} {SETTLE} 5n", "linearize i(vout)", "wrdata tone.txt i(vout)")

    time, (current,) = read_wave(corner.folder / "tone.txt")
    time, current = window(time, current, SETTLE, CYCLES, OUTBAND)
    inband = amplitude(time, current, INBAND)
    outband = amplitude(time, current, OUTBAND)

    print_trim(result)
    figure("inband_ua", inband * 1e6)
    figure("outband_ua", outband * 1e6)
    figure("inband_gain", inband / TONE)
    figure("selectivity_db", 20 * math.log10(inband / outband))
    print_cpu()


if __name__ == "__main__":
    main()
