import math

import pytest

from lawdiv import chain, model, model_sim
from lawdiv import range as search_range


class Window(search_range.Search):
    """A block that divides between two frequencies, with no simulation."""

    def __init__(self, low, high):
        super().__init__({}, 0.0, workers=1)
        self.low, self.high = low, high

    def simulate(self, fin, name):
        return self.low <= fin <= self.high, "window"


def test_block_edges_found_from_a_bracket():
    low, high = model.block_edges(Window(16.27e9, 31.5e9), (16.3e9, 31.3e9))
    assert 16.27e9 <= low <= 16.27e9 + search_range.STEP
    assert 31.5e9 - search_range.STEP <= high <= 31.5e9


def test_block_that_does_not_divide_at_the_centre_has_no_region():
    assert model.block_edges(Window(25e9, 30e9), (16.3e9, 31.3e9)) == (0.0, 0.0)


def test_block_edges_beyond_the_probes_fail():
    with pytest.raises(chain.SimulationError):
        model.block_edges(Window(1e9, 60e9), (16.3e9, 31.3e9))


def test_sensitivity_points_at_the_centre_and_inside_both_ends():
    levels = [None] * 10 + [-3.0 + 0.1 * k for k in range(100)] + [None] * 10
    curve = [(15e9 + k * 1e8, level) for k, level in enumerate(levels)]
    points = model.sensitivity_points(curve)
    assert [fin for fin, _ in points] == pytest.approx([16.5e9, 24.1e9, 25.4e9])
    assert [level for _, level in points] == pytest.approx([-2.5, 5.1, 6.4])


def test_sensitivity_points_refused_when_the_curve_is_empty_or_narrow():
    with pytest.raises(chain.SimulationError):
        model.sensitivity_points([(20e9, None), (21e9, None)])
    with pytest.raises(chain.SimulationError):
        model.sensitivity_points([(24.1e9, -10.0), (24.2e9, -11.0)])


def test_written_parameters_read_back_by_the_model(tmp_path):
    path = tmp_path / "model_tt.txt"
    model.write_parameters(path, "tt", {-10.0: (18e9, 29e9), -4.0: (17e9, 30e9), 6.0: (15e9, 32e9)})
    low, high = model_sim.edges(path, 1.0, folder=tmp_path)
    assert low == pytest.approx(16.0e9, abs=20e6)
    assert high == pytest.approx(31.0e9, abs=20e6)
    assert not math.isnan(low)


@pytest.mark.parametrize("phase_deg", [0.0, 92.5, 180.0])
def test_written_quadrature_read_back_by_the_model(tmp_path, phase_deg):
    path = tmp_path / "model_tt.txt"
    model.write_parameters(path, "tt", {-4.0: (17e9, 30e9), 6.0: (15e9, 32e9)}, quadrature_deg=phase_deg)
    assert path.read_text().splitlines()[-1] == f"quadrature {phase_deg:.2f}"
    on = model_sim.quadrature(path, folder=tmp_path)["on"]
    assert on["lag_deg_min"] == pytest.approx(phase_deg, abs=0.01)
    assert on["lag_deg_max"] == pytest.approx(phase_deg, abs=0.01)


def test_parameters_without_quadrature_have_no_such_line(tmp_path):
    path = tmp_path / "model_tt.txt"
    model.write_parameters(path, "tt", {-4.0: (17e9, 30e9), 6.0: (15e9, 32e9)})
    assert not any(line.startswith("quadrature") for line in path.read_text().splitlines())


def test_least_level_bisected_to_its_step(monkeypatch):
    monkeypatch.setattr(search_range.Search, "simulate", lambda self, fin, name: (self.pin_dbm >= -7.3, "threshold"))
    level, how = model.least_level({}, None, 24e9, -6.0)
    assert how == "bisected"
    assert -7.3 <= level <= -7.3 + model.LEVEL_STEP


def test_least_level_outside_its_bracket_is_reported(monkeypatch):
    monkeypatch.setattr(search_range.Search, "simulate", lambda self, fin, name: (self.pin_dbm >= 1.0, "threshold"))
    assert model.least_level({}, None, 24e9, -6.0) == (None, "fails at -2.00 dBm")
    monkeypatch.setattr(search_range.Search, "simulate", lambda self, fin, name: (self.pin_dbm >= -20.0, "threshold"))
    assert model.least_level({}, None, 24e9, -6.0) == (None, "divides at -10.00 dBm")
