# ---------------------------------------------------------------
# thd.py  distortion and collector headroom at f0
# ---------------------------------------------------------------

import os

from trim.runner import trim

from .filter import TRIM_TEMP, TRIM_VDD, Corner, figure, open_die, print_cpu, print_trim
from .spectrum import harmonics, read_wave, thd, window

TONE = 2.0e6
SETTLE = 20e-6
CYCLES = 10
HARMONICS = 10

# collector and emitter of every npn13G2 group in the macro
# Units of one array share their nets, so one pair stands for the array.
# An empty emitter is VSS.
VCE = {
    "core output L": ("xdut.xcore.ycl", ""),
    "core output R": ("xdut.xcore.ycr", ""),
    "core class-AB sink of n1l": ("xdut.xcore.vi1r", ""),
    "core class-AB sink of n1r": ("xdut.xcore.vi1l", ""),
    "core class-AB sink of n2l": ("xdut.xcore.vi2r", ""),
    "core class-AB sink of n2r": ("xdut.xcore.vi2l", ""),
    "core sink cascode into n1l": ("xdut.n1l", "xdut.xcore.vi1r"),
    "core sink cascode into n1r": ("xdut.n1r", "xdut.xcore.vi1l"),
    "core sink cascode into n2l": ("xdut.n2l", "xdut.xcore.vi2r"),
    "core sink cascode into n2r": ("xdut.n2r", "xdut.xcore.vi2l"),
    "core node-1 cross L": ("xdut.xcore.cxl", "xdut.n1l"),
    "core node-2 cross L": ("xdut.xcore.cxl", "xdut.n2l"),
    "core node-1 cross R": ("xdut.xcore.cxr", "xdut.n1r"),
    "core node-2 cross R": ("xdut.xcore.cxr", "xdut.n2r"),
    "core node-1 shift L": ("xdut.sh1l", "xdut.n2l"),
    "core node-1 shift R": ("xdut.sh1r", "xdut.n2r"),
    "core node-2 shift L": ("xdut.sh2l", "xdut.n1r"),
    "core node-2 shift R": ("xdut.sh2r", "xdut.n1l"),
    "core If2 shift L": ("xdut.si2l", "iin"),
    "core If2 shift R": ("xdut.si2r", "xdut.ur"),
    "core If4 shift L": ("xdut.si4l", "xdut.ur"),
    "core If4 shift R": ("xdut.si4r", "iin"),
    "splitter u_L diode": ("iin", ""),
    "splitter u_R device": ("xdut.xsplit.sc", "iin"),
    "splitter bias top": ("xdut.iq", "xdut.xsplit.a"),
    "splitter bias bottom": ("xdut.xsplit.a", ""),
    "splitter u_R diode": ("xdut.ur", ""),
    "PTAT unit array": ("xdut.xptat.base", ""),
    "PTAT wide array": ("xdut.xptat.wide_collector", "xdut.xptat.wide_emitter"),
    "PTAT VCNH stack top": ("xdut.xptat.high_stack", "xdut.xptat.high_middle"),
    "PTAT VCNH stack bottom": ("xdut.xptat.high_middle", ""),
    "PTAT VCNL diode": ("xdut.xptat.low_stack", ""),
    "PTAT VCNL sink stack": ("xdut.xptat.sink_stack", ""),
    "servo sense L": ("xdut.xservo.csl", "xdut.xservo.sel"),
    "servo sense R": ("xdut.xservo.csr", "xdut.xservo.ser"),
}


def vce(collector, emitter):
    return f"v({collector})" + (f"-v({emitter})" if emitter else "")


def main():
    corner = Corner()
    peak = float(os.environ["SIGNOFF_IPEAK"])
    nodes = sorted({node for pair in VCE.values() for node in pair if node})

    # trimmed as in production test, then moved to the row's condition
    session, die = open_die(corner, "thd", [f"IIN 0 iin dc 0 ac 1 sin(0 {peak} {TONE})"],
                            vdd=TRIM_VDD, temp=TRIM_TEMP)
    with session:
        result = trim(die)
        die.condition(corner.vdd, corner.temp)
        stop = SETTLE + CYCLES / TONE
        session.run("save i(vout) " + " ".join(f"v({node})" for node in nodes),
                    f"tran 5n {stop} {SETTLE} 5n")
        highest = {name: session.value(f"vecmax({vce(*pair)})") for name, pair in VCE.items()}
        # the sinks and their bootstrapped cascodes run on the least headroom
        lowest = {name: session.value(f"vecmin({vce(*VCE[name])})") for name in VCE if "sink" in name}
        session.run("linearize i(vout)", "wrdata thd.txt i(vout)")

    time, (current,) = read_wave(corner.folder / "thd.txt")
    time, current = window(time, current, SETTLE, CYCLES, TONE)
    levels = harmonics(time, current, TONE, HARMONICS)

    print_trim(result)
    figure("fundamental_ua", levels[0] * 1e6)
    figure("gain", levels[0] / peak)
    figure("h2_pct", 100 * levels[1] / levels[0])
    figure("h3_pct", 100 * levels[2] / levels[0])
    figure("thd_pct", thd(levels))
    worst = max(highest, key=highest.get)
    print(f"* highest VCE: {worst}")
    figure("vce_max_v", highest[worst])
    least = min(lowest, key=lowest.get)
    print(f"* lowest VCE of the class-AB sinks and their cascodes: {least}, {lowest[least]:.3f} V")
    print_cpu()


if __name__ == "__main__":
    main()
