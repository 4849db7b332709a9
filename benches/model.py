# ---------------------------------------------------------------
# model.py  SystemVerilog model against the transistors' f0
# ---------------------------------------------------------------

import math

from .filter import Corner, error_pct, figure, open_die, print_cpu
from .model_blocks import LAG_HZ, NOMINAL_F0_CODE, NOMINAL_Q_CODE, parameters
from .model_sim import compile_model, response


def model_parameters(params):
    """The model's SystemVerilog parameters from the block figures."""
    return {"if1": params.if1, "if2": params.if2, "if3": params.if3, "if4": params.if4,
            "iq": params.iq, "c1": params.c1, "c2": params.c2, "vt": params.vt,
            "tau1": params.phi1 / (2 * math.pi * LAG_HZ), "tau2": params.phi2 / (2 * math.pi * LAG_HZ),
            "beta": params.beta, "beta_x": params.beta_x}


def main():
    corner = Corner()

    # block runs
    params, bias, core = parameters(corner)
    for name, value in {**bias, **core}.items():
        print(f"* {name} {value:.6g}")
    (corner.folder / "model_parameters.txt").write_text(
        "".join(f"{key} {value:.9e}\n" for key, value in model_parameters(params).items()))

    # model
    model = response(compile_model(corner.folder, model_parameters(params)))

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
    figure("sum_phi_rad", params.phi1 + params.phi2)
    figure("f0_error_pct", error_pct(model.f0, transistors.f0))
    print_cpu()


if __name__ == "__main__":
    main()
