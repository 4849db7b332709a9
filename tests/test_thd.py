# ---------------------------------------------------------------
# test_thd.py  npn13G2 groups and the sink knee of the thd bench
# ---------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

import benches.thd
from benches.thd import (DIODE, FORWARD, GROUPS, SINK, KneeError, KneeTable, knee, knee_grid,
                         members, read_sinks, saved_nodes)

SPICE = Path(__file__).resolve().parents[1] / "spice"
# ifband_top's ports as the fixture wires XDUT
TOP_PORTS = {"vdd": "vdd", "vss": "0", "iin": "iin", "iout": "iout"}


# ---------------------------------------------------------------
# netlist of the macro
# ---------------------------------------------------------------

def subcircuits():
    """{name: (ports, [(instance, nodes, model)])} of every schematic under spice/."""
    found = {}
    for path in sorted(SPICE.glob("ifband_*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text())
        current = None
        for line in text.split("\n"):
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            first = words[0].lower()
            if first == ".subckt":
                current = found.setdefault(words[1].lower(), ([word.lower() for word in words[2:]], []))
            elif first == ".ends":
                current = None
            elif current is not None and first.startswith("x"):
                positional = [word.lower() for word in words if "=" not in word]
                current[1].append((positional[0], positional[1:-1], positional[-1]))
    return found


def npn_groups(cells, name="ifband_top", nets=None, prefix="xdut."):
    """Collector, base and emitter nets of every npn13G2 under the cell, as the benches name them."""
    ports, instances = cells[name]
    nets = nets or {port: TOP_PORTS.get(port, port) for port in ports}
    found = set()
    for instance, nodes, model in instances:
        named = [nets.get(node, prefix + node) for node in nodes]
        if model == "npn13g2":
            found.add(tuple(named[:3]))
        elif model in cells:
            found |= npn_groups(cells, model, dict(zip(cells[model][0], named)), f"{prefix}{instance}.")
    return found


# ---------------------------------------------------------------
# group table
# ---------------------------------------------------------------

def test_table_covers_every_npn13g2_of_the_macro():
    table = {tuple(node or "0" for node in row) for row in members().values()}
    netlist = npn_groups(subcircuits())
    assert netlist - table == set(), "npn13G2 groups missing from GROUPS"
    assert table - netlist == set(), "GROUPS rows with no npn13G2 in spice/"
    assert len(table) == len(GROUPS)


def test_roles_follow_the_connections():
    for name, (role, collector, base, emitter) in GROUPS.items():
        assert role in (DIODE, SINK, FORWARD), name
        assert (collector == base) == (role == DIODE), name


def test_four_sinks_on_the_capacitor_nodes():
    sinks = members(SINK)
    assert len(sinks) == 4
    assert sorted(base for _, base, _ in sinks.values()) == ["xdut.n1l", "xdut.n1r", "xdut.n2l", "xdut.n2r"]
    assert all(emitter == "" for _, _, emitter in sinks.values())


def test_saved_nodes_hold_the_sink_bases():
    nodes = saved_nodes()
    assert "" not in nodes
    assert {"xdut.n1l", "xdut.n2r", "xdut.xcore.vi1l"} <= set(nodes)


# ---------------------------------------------------------------
# knee
# ---------------------------------------------------------------

SWEEP = np.linspace(0.0, 1.0, 1001)


def soft_knee(vce, corner=0.1, width=0.02):
    return 1e-6 * (1.0 - 0.01 * np.exp(-(vce - corner) / width))


def test_knee_known_answer():
    # 1 % below the forward current at the corner, so 0.5 % one width ln 2 above it
    assert knee(SWEEP, soft_knee(SWEEP)) == pytest.approx(0.1 + 0.02 * math.log(2), abs=2e-5)


def test_knee_is_the_last_crossing():
    current = soft_knee(SWEEP)
    current[(SWEEP > 0.5) & (SWEEP < 0.6)] *= 0.99
    assert knee(SWEEP, current) == pytest.approx(0.6, abs=1e-3)


def test_knee_scales_with_loss():
    assert knee(SWEEP, soft_knee(SWEEP), loss=0.0025) == pytest.approx(0.1 + 0.02 * math.log(4), abs=2e-5)


@pytest.mark.parametrize("vce, current, message", [
    (SWEEP[:-100], soft_knee(SWEEP[:-100]), "rise to 1 V"),
    (SWEEP[::-1], soft_knee(SWEEP[::-1]), "rise to 1 V"),
    (SWEEP, -soft_knee(SWEEP), "no forward current"),
    (SWEEP, np.full_like(SWEEP, 1e-6), "never falls"),
    (SWEEP, np.where(SWEEP > 0.5, np.nan, soft_knee(SWEEP)), "non-finite"),
    (SWEEP[:2], soft_knee(SWEEP[:2]), "fewer than 3"),
])
def test_knee_fails_loudly(vce, current, message):
    with pytest.raises(KneeError, match=message):
        knee(vce, current)


def test_table_interpolates_current_on_a_log_scale():
    grid = np.array([0.50, 0.51, 0.52])
    table = KneeTable(grid, 1e-7 * np.exp(grid / 0.03), [0.23, 0.22, 0.21])
    current, knee_vce = table.at([0.505, 0.52])
    assert current == pytest.approx(1e-7 * np.exp(np.array([0.505, 0.52]) / 0.03), rel=1e-9)
    assert knee_vce == pytest.approx([0.225, 0.21])


def test_table_refuses_a_base_voltage_off_the_grid():
    table = KneeTable([0.5, 0.6], [1e-7, 1e-6], [0.22, 0.21])
    with pytest.raises(KneeError, match="outside"):
        table.at([0.45, 0.55])


def test_table_refuses_a_dead_grid_point():
    with pytest.raises(KneeError, match="no forward current"):
        KneeTable([0.5, 0.6], [0.0, 1e-6], [0.22, 0.21])


def test_grid_spans_the_sinks_on_whole_steps():
    grid = knee_grid(0.4234, 0.6012)
    assert grid[0] <= 0.4234 and grid[-1] >= 0.6012
    assert grid[0] == pytest.approx(0.42) and grid[-1] == pytest.approx(0.61)
    assert len(knee_grid(0.5, 0.5)) >= 2


# ---------------------------------------------------------------
# sinks over the tone
# ---------------------------------------------------------------

def test_sinks_read_at_their_lowest_vce_and_least_margin(tmp_path, monkeypatch):
    # knee 0.25 V at 0.40 V of VBE falling to 0.21 V at 0.60 V, 1 decade of current in 60 mV
    grid = np.linspace(0.40, 0.60, 21)
    table = KneeTable(grid, 1e-8 * 10 ** ((grid - 0.40) / 0.06), 0.25 - 0.2 * (grid - 0.40))
    monkeypatch.setattr(benches.thd, "characterise_knee", lambda corner, lowest, highest: table)

    # wrdata repeats the time column before every vector
    time = np.linspace(0.0, 1e-6, 201)
    phase = 2 * np.pi * 2e6 * time
    columns = []
    for shift in range(4):
        collector = 0.20 + 0.01 * shift + 0.01 * np.cos(phase + shift)
        base = 0.50 + 0.09 * np.sin(phase + shift)
        columns += [time, collector, time, base]
    data = np.column_stack(columns)
    np.savetxt(tmp_path / "sinks.txt", data)

    readings = read_sinks(None, tmp_path / "sinks.txt")
    assert list(readings) == list(members(SINK))
    first = readings[next(iter(readings))]
    least = int(np.argmin(data[:, 1]))
    assert first.vce == pytest.approx(data[least, 1])
    current, knee_vce = table.at(data[least, 3])
    assert first.unit_current == pytest.approx(current)
    assert first.knee == pytest.approx(knee_vce)
    margins = data[:, 1] - table.at(data[:, 3])[1]
    assert first.least_margin == pytest.approx(margins.min())
    assert first.peak_current == pytest.approx(table.at(data[:, 3].max())[0])


def test_sinks_file_short_of_columns_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(benches.thd, "characterise_knee", lambda corner, lowest, highest: None)
    np.savetxt(tmp_path / "sinks.txt", np.ones((10, 4)))
    with pytest.raises(ValueError, match="columns"):
        read_sinks(None, tmp_path / "sinks.txt")
