# ---------------------------------------------------------------
# thd.py  distortion and collector headroom at f0
# ---------------------------------------------------------------

import math
import os
from dataclasses import dataclass

import numpy as np

from trim.runner import Session, trim

from .filter import TRIM_TEMP, TRIM_VDD, Corner, figure, open_die, print_cpu, print_trim
from .spectrum import harmonics, read_wave, thd, window
from .sweep import gain_at

TONE = 2.0e6
SETTLE = 20e-6
CYCLES = 10
HARMONICS = 10

# ---------------------------------------------------------------
# npn13G2 groups
# ---------------------------------------------------------------

DIODE = "diode"
SINK = "sink"
FORWARD = "forward"

# Units of one array share their nets, so one row stands for the array,
# and an empty emitter is VSS. The sinks are judged against the unit's
# knee and every forward-active group by its lowest VCE. A cascode that is
# a MOS has no row.
GROUPS = {
    # name                               role     collector                    base                      emitter
    "core output L":                    (FORWARD, "xdut.xcore.ycl",            "xdut.n1l",               ""),
    "core output R":                    (FORWARD, "xdut.xcore.ycr",            "xdut.n1r",               ""),
    "core class-AB sink of n1r":        (SINK,    "xdut.xcore.vi1l",           "xdut.n1l",               ""),
    "core class-AB sink of n1l":        (SINK,    "xdut.xcore.vi1r",           "xdut.n1r",               ""),
    "core class-AB sink of n2r":        (SINK,    "xdut.xcore.vi2l",           "xdut.n2l",               ""),
    "core class-AB sink of n2l":        (SINK,    "xdut.xcore.vi2r",           "xdut.n2r",               ""),
    "core sink cascode into n1r":       (FORWARD, "xdut.n1r",                  "xdut.vb1l",              "xdut.xcore.vi1l"),
    "core sink cascode into n1l":       (FORWARD, "xdut.n1l",                  "xdut.vb1r",              "xdut.xcore.vi1r"),
    "core sink cascode into n2r":       (FORWARD, "xdut.n2r",                  "xdut.vb2l",              "xdut.xcore.vi2l"),
    "core sink cascode into n2l":       (FORWARD, "xdut.n2l",                  "xdut.vb2r",              "xdut.xcore.vi2r"),
    "core node-1 cross L":              (FORWARD, "xdut.xcore.cxl",            "xdut.sh1l",              "xdut.n1l"),
    "core node-1 cross R":              (FORWARD, "xdut.xcore.cxr",            "xdut.sh1r",              "xdut.n1r"),
    "core node-2 cross L":              (FORWARD, "xdut.xcore.cxl",            "xdut.sh2l",              "xdut.n2l"),
    "core node-2 cross R":              (FORWARD, "xdut.xcore.cxr",            "xdut.sh2r",              "xdut.n2r"),
    "core node-1 shift L":              (DIODE,   "xdut.sh1l",                 "xdut.sh1l",              "xdut.n2l"),
    "core node-1 shift R":              (DIODE,   "xdut.sh1r",                 "xdut.sh1r",              "xdut.n2r"),
    "core node-2 shift L":              (DIODE,   "xdut.sh2l",                 "xdut.sh2l",              "xdut.n1r"),
    "core node-2 shift R":              (DIODE,   "xdut.sh2r",                 "xdut.sh2r",              "xdut.n1l"),
    "core If2 input L":                 (FORWARD, "xdut.xcore.cxl",            "xdut.si2l",              "xdut.n1l"),
    "core If2 input R":                 (FORWARD, "xdut.xcore.cxr",            "xdut.si2r",              "xdut.n1r"),
    "core If4 input L":                 (FORWARD, "xdut.xcore.cxl",            "xdut.si4l",              "xdut.n2l"),
    "core If4 input R":                 (FORWARD, "xdut.xcore.cxr",            "xdut.si4r",              "xdut.n2r"),
    "core If2 shift L":                 (DIODE,   "xdut.si2l",                 "xdut.si2l",              "iin"),
    "core If2 shift R":                 (DIODE,   "xdut.si2r",                 "xdut.si2r",              "xdut.ur"),
    "core If4 shift L":                 (DIODE,   "xdut.si4l",                 "xdut.si4l",              "xdut.ur"),
    "core If4 shift R":                 (DIODE,   "xdut.si4r",                 "xdut.si4r",              "iin"),
    "splitter u_L diode":               (DIODE,   "iin",                       "iin",                    ""),
    "splitter u_R device":              (FORWARD, "xdut.xsplit.sc",            "xdut.iq",                "iin"),
    "splitter bias top":                (DIODE,   "xdut.iq",                   "xdut.iq",                "xdut.xsplit.a"),
    "splitter bias bottom":             (DIODE,   "xdut.xsplit.a",             "xdut.xsplit.a",          ""),
    "splitter u_R diode":               (DIODE,   "xdut.ur",                   "xdut.ur",                ""),
    "PTAT unit array":                  (DIODE,   "xdut.xptat.base",           "xdut.xptat.base",        ""),
    "PTAT wide array":                  (FORWARD, "xdut.xptat.wide_collector", "xdut.xptat.base",        "xdut.xptat.wide_emitter"),
    "PTAT VCNH stack top":              (DIODE,   "xdut.vst",                  "xdut.vst",               "xdut.xptat.high_middle"),
    "PTAT VCNH stack bottom":           (DIODE,   "xdut.xptat.high_middle",    "xdut.xptat.high_middle", ""),
    "PTAT VCNL diode":                  (DIODE,   "xdut.xptat.low_stack",      "xdut.xptat.low_stack",   ""),
    "PTAT VCNL sink stack":             (DIODE,   "xdut.xptat.sink_stack",     "xdut.xptat.sink_stack",  ""),
    "servo sense L":                    (FORWARD, "xdut.xservo.csl",           "xdut.n1l",               "xdut.xservo.sel"),
    "servo sense R":                    (FORWARD, "xdut.xservo.csr",           "xdut.n1r",               "xdut.xservo.ser"),
}


def members(role=None):
    """Collector, base and emitter of every group, or of one role's."""
    return {name: row[1:] for name, row in GROUPS.items() if role in (None, row[0])}


def difference(plus, minus):
    return f"v({plus})" + (f"-v({minus})" if minus else "")


def vce(collector, base, emitter):
    return difference(collector, emitter)


def vbe(collector, base, emitter):
    return difference(base, emitter)


def saved_nodes():
    """Collectors and emitters of every group, and the bases of the sinks."""
    nodes = {node for row in GROUPS.values() for node in (row[1], row[3])}
    nodes |= {row[2] for row in GROUPS.values() if row[0] == SINK}
    return sorted(node for node in nodes if node)


# ---------------------------------------------------------------
# unit knee
# ---------------------------------------------------------------

# Sixteen separate units average the kit's Is draw of each instance on a
# mismatch sample; at a corner they read exactly as one unit.
KNEE_LOSS     = 0.005
KNEE_UNITS    = 16
KNEE_VCE_STEP = 1e-3
KNEE_VBE_STEP = 10e-3


class KneeError(ValueError):
    pass


def knee(vce_sweep, current, loss=KNEE_LOSS):
    """The VCE below which the current stays more than loss under its value at VCE = 1 V."""
    vce_sweep = np.asarray(vce_sweep, dtype=float)
    current = np.asarray(current, dtype=float)
    if vce_sweep.ndim != 1 or vce_sweep.shape != current.shape or len(vce_sweep) < 3:
        raise KneeError("VCE and current shapes differ, or fewer than 3 points")
    if not (np.isfinite(vce_sweep).all() and np.isfinite(current).all()):
        raise KneeError("non-finite value in the sweep")
    if (np.diff(vce_sweep) <= 0).any() or abs(vce_sweep[-1] - 1.0) > 1e-6:
        raise KneeError(f"VCE must rise to 1 V, it ends at {vce_sweep[-1]:.6g} V")
    if current[-1] <= 0:
        raise KneeError(f"no forward current at VCE = 1 V: {current[-1]:.4g} A")

    target = (1.0 - loss) * current[-1]
    below = np.flatnonzero(current <= target)
    if not below.size:
        raise KneeError(f"the current never falls {100 * loss:g} % below its value at 1 V")
    last = below[-1]
    low, high = vce_sweep[last], vce_sweep[last + 1]
    return low + (target - current[last]) * (high - low) / (current[last + 1] - current[last])


class KneeTable:
    """Forward current per unit (at VCE = 1 V) and knee against VBE, at one corner."""

    def __init__(self, vbe_grid, unit_current, knee_vce):
        self.vbe = np.asarray(vbe_grid, dtype=float)
        self.unit_current = np.asarray(unit_current, dtype=float)
        self.knee = np.asarray(knee_vce, dtype=float)
        if len(self.vbe) < 2 or (np.diff(self.vbe) <= 0).any():
            raise KneeError("the VBE grid must rise over at least 2 points")
        if not (self.unit_current > 0).all():
            raise KneeError("a grid point has no forward current")

    def at(self, vbe_value):
        """Current per unit and knee at these VBE values, interpolated on the grid."""
        vbe_value = np.asarray(vbe_value, dtype=float)
        if vbe_value.min() < self.vbe[0] - 1e-9 or vbe_value.max() > self.vbe[-1] + 1e-9:
            raise KneeError(f"VBE {vbe_value.min():.4f} to {vbe_value.max():.4f} V lies outside "
                            f"the grid {self.vbe[0]:.4f} to {self.vbe[-1]:.4f} V")
        current = np.exp(np.interp(vbe_value, self.vbe, np.log(self.unit_current)))
        return current, np.interp(vbe_value, self.vbe, self.knee)


def knee_grid(lowest, highest, step=KNEE_VBE_STEP):
    """VBE points on whole steps that span lowest to highest."""
    first = math.floor(lowest / step)
    last = max(math.ceil(highest / step), first + 1)
    return np.arange(first, last + 1) * step


def characterise_knee(corner, lowest, highest):
    """The unit's knee on the corner's models and temperature, for VBE from lowest to highest."""
    lines = [
        "nickel-ifband unit knee",
        f".include {corner.header}",
        "",
        "* units at one VBE",
        "VB    base    0       0.6",
        "VCE   supply  0       1",
        "VIC   supply  coll    0",
        *(f"XQ{unit:<3d} coll    base    0      0    npn13G2 Nx=1 selft=0" for unit in range(KNEE_UNITS)),
        ".end",
    ]
    deck = corner.folder / "knee.sp"
    deck.write_text("\n".join(lines) + "\n")

    grid = knee_grid(lowest, highest)
    path = corner.folder / "knee.txt"
    currents, knees = [], []
    with Session(deck, corner.folder / "knee.log") as session:
        session.run(f"option temp = {corner.temp}")
        for base in grid:
            path.unlink(missing_ok=True)
            session.run(f"alter vb dc = {base:.6f}", f"dc vce 0 1 {KNEE_VCE_STEP}",
                        f"wrdata {path.name} i(vic)")
            sweep, (current,) = read_wave(path)
            current = current / KNEE_UNITS
            currents.append(current[-1])
            knees.append(knee(sweep, current))
    return KneeTable(grid, currents, knees)


# ---------------------------------------------------------------
# sinks
# ---------------------------------------------------------------

@dataclass(frozen=True)
class SinkReading:
    vce: float
    unit_current: float
    knee: float
    peak_current: float
    least_margin: float
    least_margin_current: float


def read_sinks(corner, path):
    """Each sink's lowest VCE with the current and knee of that moment, and its least margin over the run."""
    sinks = members(SINK)
    _, waves = read_wave(path, columns=4 * len(sinks))
    sink_vce, sink_vbe = dict(zip(sinks, waves[0::2])), dict(zip(sinks, waves[1::2]))
    table = characterise_knee(corner, min(wave.min() for wave in sink_vbe.values()),
                              max(wave.max() for wave in sink_vbe.values()))
    readings = {}
    for name in sinks:
        unit_current, knee_vce = table.at(sink_vbe[name])
        margin = sink_vce[name] - knee_vce
        least, tightest = int(np.argmin(sink_vce[name])), int(np.argmin(margin))
        readings[name] = SinkReading(*map(float, (sink_vce[name][least], unit_current[least], knee_vce[least],
                                                  unit_current.max(), margin[tightest], unit_current[tightest])))
    return readings


# ---------------------------------------------------------------
# bench
# ---------------------------------------------------------------

def checked(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name}: {value}")
    return value


def main():
    corner = Corner()
    peak = float(os.environ["SIGNOFF_IPEAK"])

    # trimmed as in production test, then moved to the row's condition
    session, die = open_die(corner, "thd", [f"IIN 0 iin dc 0 ac 1 sin(0 {peak} {TONE})"],
                            vdd=TRIM_VDD, temp=TRIM_TEMP)
    with session:
        result = trim(die)
        die.condition(corner.vdd, corner.temp)
        small = gain_at(session, TONE)
        stop = SETTLE + CYCLES / TONE
        session.run("save i(vout) " + " ".join(f"v({node})" for node in saved_nodes()),
                    f"tran 5n {stop} {SETTLE} 5n")
        highest = {name: session.value(f"vecmax({vce(*row)})") for name, row in members().items()}
        lowest = {name: session.value(f"vecmin({vce(*row)})") for name, row in members(FORWARD).items()}

        # sink waveforms on the run's own time points, before linearize
        vectors = []
        for index, row in enumerate(members(SINK).values()):
            session.run(f"let sink{index}_vce = {vce(*row)}", f"let sink{index}_vbe = {vbe(*row)}")
            vectors += [f"sink{index}_vce", f"sink{index}_vbe"]
        session.run("wrdata sinks.txt " + " ".join(vectors))
        session.run("linearize i(vout)", "wrdata thd.txt i(vout)")

    time, (current,) = read_wave(corner.folder / "thd.txt")
    time, current = window(time, current, SETTLE, CYCLES, TONE)
    levels = harmonics(time, current, TONE, HARMONICS)

    sinks = read_sinks(corner, corner.folder / "sinks.txt")

    print_trim(result)
    figure("fundamental_ua", levels[0] * 1e6)
    figure("gain", levels[0] / peak)
    # the tone's gain against the small-signal gain at f0, codes and condition
    figure("small_signal_gain", small)
    figure("centre_change_pct", abs(100 * (levels[0] / peak / small - 1)))
    figure("h2_pct", 100 * levels[1] / levels[0])
    figure("h3_pct", 100 * levels[2] / levels[0])
    figure("thd_pct", thd(levels))

    worst = max(highest, key=highest.get)
    print(f"* highest VCE: {worst}")
    figure("vce_max_v", checked(worst, highest[worst]))
    worst = min(lowest, key=lowest.get)
    print(f"* lowest VCE: {worst}")
    figure("vce_min_v", checked(worst, lowest[worst]))

    # the lowest VCE of any sink, against the knee at that moment's current
    worst = min(sinks, key=lambda name: sinks[name].vce)
    print(f"* lowest sink VCE: {worst}")
    figure("sink_vce_min_v", checked(worst, sinks[worst].vce))
    figure("sink_unit_current_ua", checked(worst, sinks[worst].unit_current) * 1e6)
    figure("sink_knee_v", checked(worst, sinks[worst].knee))
    figure("sink_vce_margin_v", sinks[worst].vce - sinks[worst].knee)

    # every moment against the knee at its own current
    worst = min(sinks, key=lambda name: sinks[name].least_margin)
    print(f"* least sink margin: {worst}")
    figure("sink_least_margin_v", checked(worst, sinks[worst].least_margin))
    for name, sink in sinks.items():
        print(f"* {name}: lowest VCE {sink.vce:.4f} V at {sink.unit_current * 1e6:.4g} uA a unit "
              f"(knee {sink.knee:.4f} V), peak {sink.peak_current * 1e6:.4g} uA a unit, least margin "
              f"{sink.least_margin:.4f} V at {sink.least_margin_current * 1e6:.4g} uA a unit")
    print_cpu()


if __name__ == "__main__":
    main()
