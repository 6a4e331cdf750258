"""Miller swing of the vce bench's normal-mode record."""

import numpy as np
import pytest

from lawdiv import chain, vce


def record(path, nodes, waves, time):
    columns = []
    for node in nodes:
        columns += [time, waves[node]]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_differential_swing(tmp_path):
    time = np.linspace(0, 5e-9, 5001)
    tone = 0.1 * np.sin(2 * np.pi * 12e9 * time)
    nodes = ["vcc", "xchip.mil_n", "xchip.mil_p"]
    # a start-up spike before the window must not count
    spike = np.where(time < 1e-9, 1.0, 0.0)
    waves = {"vcc": 3.3 + 0 * time, "xchip.mil_p": 3.0 + tone + spike, "xchip.mil_n": 3.0 - tone}
    path = record(tmp_path / "vce_normal.txt", nodes, waves, time)
    assert vce.miller_swing(path, nodes, 3e-9) == pytest.approx(0.4, rel=1e-3)


def test_common_mode_is_not_swing(tmp_path):
    time = np.linspace(0, 5e-9, 5001)
    common = 0.2 * np.sin(2 * np.pi * 12e9 * time)
    nodes = ["xchip.mil_p", "xchip.mil_n"]
    waves = {"xchip.mil_p": 3.0 + common, "xchip.mil_n": 3.0 + common}
    path = record(tmp_path / "vce_normal.txt", nodes, waves, time)
    assert vce.miller_swing(path, nodes, 3e-9) == pytest.approx(0.0, abs=1e-9)


def test_missing_miller_node_fails(tmp_path):
    time = np.linspace(0, 5e-9, 11)
    nodes = ["vcc", "xchip.mil_p"]
    path = record(tmp_path / "vce_normal.txt", nodes, {"vcc": 3.3 + 0 * time, "xchip.mil_p": 3.0 + 0 * time}, time)
    with pytest.raises(chain.SimulationError):
        vce.miller_swing(path, nodes, 3e-9)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "vce_normal.txt"
    path.write_text("0 3.0 0\n1e-9 garbled\n")
    with pytest.raises(ValueError):
        vce.miller_swing(path, ["xchip.mil_p", "xchip.mil_n"], 0.0)
