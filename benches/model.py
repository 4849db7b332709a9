# ---------------------------------------------------------------
# model.py  SystemVerilog model against the transistors' f0 and Q
# ---------------------------------------------------------------

import math

from .filter import Corner, error_pct, figure, open_die, print_cpu
from .model_blocks import LAG_HZ, NOMINAL_F0_CODE, NOMINAL_Q_CODE, parameters, poles, terms_only
from .model_sim import compile_model, response


def main():
    corner = Corner()

    # block runs
    params, bias, core = parameters(corner)
    for name, value in {**bias, **core}.items():
        print(f"* {name} {value:.6g}")
    (corner.folder / "model_parameters.txt").write_text(
        "".join(f"{key} {value:.9e}\n" for key, value in params.values().items()))

    # The linearised model, and the same without what its terms leave
    # out, say how much the core run's residuals carry.
    for name, values in (("linearised", params), ("terms_only", terms_only(params))):
        f0, q = poles(values)
        print(f"* {name}: f0 {f0 / 1e6:.5f} MHz, Q {q:.4f}")
    print(f"* residual loss: node 1 {params.g1r * 1e9:.1f} nS, node 2 {params.g2r * 1e9:.1f} nS; "
          f"coupling: node 1 {params.c12 * 1e15:.2f} fF, node 2 {params.c21 * 1e15:.2f} fF")

    # model
    model = response(compile_model(corner.folder, params.values()))

    # transistors at the same codes
    session, die = open_die(corner, "model_filter", ["IIN 0 iin dc 0 ac 1"])
    with session:
        transistors = die.response(NOMINAL_F0_CODE, NOMINAL_Q_CODE, "filter_ac")

    figure("model_f0_mhz", model.f0 / 1e6)
    figure("model_q", model.q)
    figure("model_gain", model.peak)
    figure("transistor_f0_mhz", transistors.f0 / 1e6)
    figure("transistor_q", transistors.q)
    figure("transistor_gain", transistors.peak)
    figure("c1_pf", params.c1 * 1e12)
    figure("c2_pf", params.c2 * 1e12)
    figure("sum_phi_rad", (params.tau1 + params.tau2) * 2 * math.pi * LAG_HZ)
    figure("f0_error_pct", error_pct(model.f0, transistors.f0))
    figure("q_error_pct", error_pct(model.q, transistors.q))
    print_cpu()


if __name__ == "__main__":
    main()
