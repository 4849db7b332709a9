# ---------------------------------------------------------------
# trim.py  trim residual of one die
# ---------------------------------------------------------------

from trim.runner import trim

from .filter import F0_TARGET, Q_TARGET, Corner, error_pct, figure, open_die, print_cpu, print_trim


def main():
    corner = Corner()
    session, die = open_die(corner, "trim", ["IIN 0 iin dc 0 ac 1"])
    with session:
        result = trim(die)

    print_trim(result)
    figure("f0_error_pct", error_pct(result.f0, F0_TARGET))
    figure("q_error_pct", error_pct(result.q, Q_TARGET))
    print_cpu()


if __name__ == "__main__":
    main()
