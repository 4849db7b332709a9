# ---------------------------------------------------------------
# hold.py  trimmed f0 and Q held over temperature and supply
# ---------------------------------------------------------------

from trim.runner import trim

from .filter import F0_TARGET, Q_TARGET, Corner, figure, open_die, print_cpu, print_trim, worst_error

TEMPS = [-40, 0, 27, 55, 85]
SUPPLIES = [3.0, 3.3, 3.6]


def main():
    corner = Corner()

    # codes chosen at 27 C and 3.3 V, then held
    session, die = open_die(corner, "hold", ["IIN 0 iin dc 0 ac 1"], vdd=3.3, temp=27)
    with session:
        result = trim(die)
        held = {}
        for temp in TEMPS:
            for vdd in SUPPLIES:
                die.condition(vdd, temp)
                held[temp, vdd] = die.response(result.f0_code, result.q_code, f"held_{temp}c_{vdd}v")

    print_trim(result)
    for (temp, vdd), response in held.items():
        print(f"* {temp:4d} C {vdd:.1f} V: f0 {response.f0 / 1e6:.5f} MHz, Q {response.q:.3f}")
    f0_worst, f0_error = worst_error({key: r.f0 for key, r in held.items()}, F0_TARGET)
    q_worst, q_error = worst_error({key: r.q for key, r in held.items()}, Q_TARGET)
    figure("f0_error_pct", f0_error)
    figure("q_error_pct", q_error)
    figure("f0_worst_temp", f0_worst[0])
    figure("f0_worst_vdd", f0_worst[1])
    figure("q_worst_temp", q_worst[0])
    figure("q_worst_vdd", q_worst[1])
    print_cpu()


if __name__ == "__main__":
    main()
