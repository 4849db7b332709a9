# ---------------------------------------------------------------
# powerup.py  npn13G2 collector voltages while the supply rises
# ---------------------------------------------------------------
"""The whole macro at the nominal codes, every node at 0 V, takes a supply
that rises linearly from zero to the corner's VDD, once in 10 us (the
datasheet's ramp) and once in 1 us (a fast supply). The code pins rise
with it through their 1 kOhm, IIN carries no signal and IOUT feeds the
next stage's input on its own supply. Each run lasts until the state
nodes have settled, and the bench reads the VCE of every npn13G2 group
(the groups of the thd bench) from the start of the ramp: the highest,
its group and ramp, and how long any group stays above 1.2 V.

A macro that never starts would read no VCE at all, so each run must end
with the PTAT's dVBE within 10 % of its design value and every state node
above 0.3 V over the last 2 us; otherwise the bench prints no figure. The
output offset servo may still be settling then (from a rail it takes 19
to 60 us), so the state nodes' movement over those 2 us and the highest
VCE over them are printed beside the figures."""

import math
from dataclasses import dataclass

import numpy as np

from trim.runner import F0_PINS, Q_PINS

from .filter import Corner, figure, open_die, print_cpu
from .spectrum import read_wave
from .thd import members, saved_nodes, vce

RAMPS = {"10us": 10e-6, "1us": 1e-6}
# settling after the end of the ramp, and the window at the end of the
# run over which the state nodes must stand above STATE_LOW
SETTLE = 20e-6
STILL = 2e-6
STATE_LOW = 0.3
STEP = 20e-9
LIMIT = 1.2
STATE_NODES = ("xdut.n1l", "xdut.n1r", "xdut.n2l", "xdut.n2r")
# the PTAT's dVBE, across its composite resistor
DVBE_NODE = "xdut.xptat.wide_emitter"
# the kit's npn13G2 emission coefficient, as in the startup and idle decks
NF_NPN13G2 = 1.018


def ramp(session, vdd, rise):
    """The supply and every code pin that the fixture ties high rise together from zero."""
    commands = [f"alter @vsup[pwl] = [ 0 0 {rise:g} {vdd:g} ]"]
    for pin in F0_PINS + Q_PINS:
        level = session.value(f"@{pin}[dc]")
        if level > 0:
            commands.append(f"alter @{pin}[pwl] = [ 0 0 {rise:g} {level:g} ]")
    session.run(*commands)


def run(session, corner, name, rise):
    """One ramp: time, each group's VCE, the state nodes' waveforms and dVBE."""
    groups = members()
    ramp(session, corner.vdd, rise)
    waves = [f"pu_{index}" for index in range(len(groups))]
    probes = [f"v({node})" for node in STATE_NODES + (DVBE_NODE,)]
    session.run("save " + " ".join(f"v({node})" for node in sorted(set(saved_nodes()) | set(STATE_NODES)
                                                                    | {DVBE_NODE})))
    session.run(f"tran {STEP:g} {rise + SETTLE:g} 0 {STEP:g} uic")
    session.run(*(f"let {wave} = {vce(*row)}" for wave, row in zip(waves, groups.values())),
                "linearize " + " ".join(waves + probes))
    path = corner.folder / f"powerup_{name}.txt"
    session.run(f"wrdata {path.name} " + " ".join(waves + probes))
    time, columns = read_wave(path, columns=2 * (len(waves) + len(probes)))
    return time, dict(zip(groups, columns)), columns[len(waves):-1], columns[-1]


class PowerupError(ValueError):
    pass


@dataclass(frozen=True)
class Reading:
    """The highest VCE of a run, its group and time, and how long any group stays above the limit."""
    highest: float
    group: str
    at: float
    above: float


def reading(time, waves, limit=LIMIT):
    """Highest VCE over the run and the time that the highest group at each instant spends above limit."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 3 or (np.diff(time) <= 0).any():
        raise PowerupError("time must rise over at least 3 points")
    if not waves:
        raise PowerupError("no VCE waveform")
    for group, wave in waves.items():
        if np.shape(wave) != time.shape or not np.isfinite(wave).all():
            raise PowerupError(f"{group}: VCE waveform of the wrong shape or not finite")
    highest = {group: float(np.max(wave)) for group, wave in waves.items()}
    group = max(highest, key=highest.get)
    envelope = np.max(np.vstack([np.asarray(wave, dtype=float) for wave in waves.values()]), axis=0)
    # time above the limit, on the run's own steps (each step counts when it ends above)
    above = float(np.sum(np.diff(time)[envelope[1:] > limit]))
    return Reading(highest[group], group, float(time[np.argmax(waves[group])]), above)


def started(time, states, dvbe_end, dvbe_design, still=STILL, low=STATE_LOW):
    """Whether the macro ran at the end: dVBE within 10 % of design and every
    state node above low over the last still seconds; with the lowest node
    and the nodes' largest movement over that window."""
    time = np.asarray(time, dtype=float)
    window = time >= time[-1] - still
    lowest = min(float(np.min(np.asarray(wave)[window])) for wave in states)
    drift = max(float(np.ptp(np.asarray(wave)[window])) for wave in states)
    ok = abs(dvbe_end / dvbe_design - 1) < 0.1 and lowest > low
    return ok, lowest, drift


def main():
    corner = Corner()
    session, _ = open_die(corner, "powerup", ["IIN 0 iin dc 0"])
    dvbe_design = NF_NPN13G2 * 8.617333e-5 * (corner.temp + 273.15) * math.log(8)
    readings = {}
    failed = []
    with session:
        for name, rise in RAMPS.items():
            time, waves, states, dvbe = run(session, corner, name, rise)
            ok, lowest, drift = started(time, states, float(dvbe[-1]), dvbe_design)
            window = time >= time[-1] - STILL
            print(f"* ramp {name}: dVBE {dvbe[-1] * 1e3:.2f} mV at the end (design {dvbe_design * 1e3:.2f}), "
                  f"state nodes {', '.join(f'{wave[-1]:.4f}' for wave in states)} V, "
                  f"lowest {lowest:.4f} V and moving {drift * 1e3:.2f} mV over the last {STILL * 1e6:g} us, "
                  f"highest VCE there {max(float(wave[window].max()) for wave in waves.values()):.4f} V")
            if not ok:
                failed.append(name)
            readings[name] = reading(time, waves)
            got = readings[name]
            print(f"* ramp {name}: highest VCE {got.highest:.4f} V in {got.group} at {got.at * 1e6:.2f} us; "
                  f"some group above {LIMIT} V for {got.above * 1e6:.2f} us")
            for group in sorted(waves, key=lambda g: float(waves[g].max()), reverse=True)[:6]:
                print(f"*   {group}: {float(waves[group].max()):.4f} V")
    if failed:
        raise SystemExit(f"the macro had not started at the end of the ramp(s) {', '.join(failed)}, "
                         "so no VCE is given")
    for name, got in readings.items():
        figure(f"vce_max_{name}_v", got.highest)
    worst = max(readings, key=lambda name: readings[name].highest)
    print(f"* highest VCE: {readings[worst].group}, ramp {worst}")
    figure("powerup_vce_max_v", readings[worst].highest)
    figure("powerup_above_us", max(got.above for got in readings.values()) * 1e6)
    print_cpu()


if __name__ == "__main__":
    main()
