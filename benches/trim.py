# ---------------------------------------------------------------
# trim.py  trim residual of one die
# ---------------------------------------------------------------

from trim.runner import trim

from .filter import (F0_TARGET, Q_TARGET, TRIM_TEMP, TRIM_VDD, Corner, error_pct, figure, open_die,
                     print_cpu, print_history, print_trim)


def main():
    corner = Corner()

    # trimmed as in production test, on the corner's process
    session, die = open_die(corner, "trim", ["IIN 0 iin dc 0 ac 1"], vdd=TRIM_VDD, temp=TRIM_TEMP)
    with session:
        result = trim(die)

    print_history(result)
    print_trim(result)
    figure("f0_error_pct", error_pct(result.f0, F0_TARGET))
    figure("q_error_pct", error_pct(result.q, Q_TARGET))
    print_cpu()


if __name__ == "__main__":
    main()
