import math
import pathlib

import pytest

from lawdiv import model_sim
from lawdiv.model_sim import ModelError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"
EXAMPLE = CASES / "example.txt"
PHASE_87 = CASES / "quadrature_87.txt"

# 256 input periods judged per window, I and Q at a quarter of fin
EDGES = 128
LAG_DEG = 0.01
PERIOD_INPUTS = 0.001


def assert_in_quadrature(on, phase_deg):
    assert on["i_edges"] == on["q_edges"] == EDGES
    assert on["unknown_samples"] == 0
    for figure in ("i_period_min", "i_period_max", "q_period_min", "q_period_max"):
        assert on[figure] == pytest.approx(4.0, abs=PERIOD_INPUTS)
    assert on["lag_deg_min"] == pytest.approx(phase_deg, abs=LAG_DEG)
    assert on["lag_deg_max"] == pytest.approx(phase_deg, abs=LAG_DEG)


# enabled
def test_without_a_quadrature_line_q_lags_by_90_degrees():
    assert_in_quadrature(model_sim.quadrature(EXAMPLE)["on"], 90.0)


@pytest.mark.parametrize("fin_ghz", [20.0, 30.0])
def test_q_lags_by_the_file_phase(fin_ghz):
    assert_in_quadrature(model_sim.quadrature(PHASE_87, fin_ghz)["on"], 87.0)


# held
@pytest.mark.parametrize("window", ["off", "dropped"])
def test_held_low_while_disabled(window):
    held = model_sim.quadrature(PHASE_87)[window]
    assert held["i_edges"] == held["q_edges"] == 0
    assert held["high_samples"] == 0
    assert held["unknown_samples"] == 0
    assert math.isnan(held["lag_deg_min"]) and math.isnan(held["i_period_min"])


def test_div_out_divides_by_16_in_every_window():
    for figures in model_sim.quadrature(PHASE_87).values():
        assert figures["ratio_min"] == figures["ratio_max"] == 16


def test_quadrature_line_leaves_the_locking_edges():
    assert model_sim.edges(PHASE_87, 2) == model_sim.edges(EXAMPLE, 2)


# bad quadrature lines
@pytest.mark.parametrize("name, line, message", [
    ("quadrature_twice.txt", 7, "second quadrature line"),
    ("quadrature_word.txt", 6, "expected quadrature PHASE_DEG"),
    ("quadrature_wide.txt", 6, "quadrature phase must lie from 0 to 180 degrees"),
    ("quadrature_negative.txt", 6, "quadrature phase must lie from 0 to 180 degrees"),
])
def test_bad_quadrature_line_fails(name, line, message):
    with pytest.raises(ModelError, match=f"{name} line {line}: {message}"):
        model_sim.quadrature(CASES / name)


# output parsing
def bench_text(**changes):
    lines = []
    for window in model_sim.QUADRATURE_WINDOWS:
        for figure in model_sim.QUADRATURE_FIGURES:
            lines.append(f"{window}_{figure} = {changes.get(f'{window}_{figure}', '1.0000')}")
    return "\n".join(lines) + "\n"


def test_quadrature_lines_parsed():
    found = model_sim.parse_quadrature(bench_text(on_lag_deg_min="87.0004", off_lag_deg_min="nan"))
    assert found["on"]["lag_deg_min"] == pytest.approx(87.0004)
    assert math.isnan(found["off"]["lag_deg_min"])


@pytest.mark.parametrize("text", [
    bench_text().replace("on_lag_deg_max = 1.0000\n", ""),
    bench_text(on_lag_deg_max="87,0"),
    bench_text() + "on_ratio_max = 16.0000\n",
    bench_text() + "on_phase_deg = 90.0000\n",
])
def test_bad_quadrature_lines_fail(text):
    with pytest.raises(ModelError):
        model_sim.parse_quadrature(text)
