import math
import pathlib

import pytest

from lawdiv import model_sim
from lawdiv.model_sim import ModelError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"
EXAMPLE = CASES / "example.txt"
STEP = 10e6


def within_step(found, low, high):
    """Edges on the 10 MHz grid that lie inside the region by at most one step."""
    assert low <= found[0] <= low + STEP
    assert high - STEP <= found[1] <= high


# interpolation between and beyond the measured levels
def test_edges_between_levels_interpolate():
    # 2 dBm is 0.6 of the way from -4 to 6 dBm
    within_step(model_sim.edges(EXAMPLE, 2), 16.24e9, 32.26e9)


def test_edges_above_top_level_stay():
    within_step(model_sim.edges(EXAMPLE, 9), 15.20e9, 33.10e9)


def test_edges_below_lowest_level_extend():
    # the -10 to -4 dBm segment carried 5 dB further down
    within_step(model_sim.edges(EXAMPLE, -15), 22.475e9, 27.15e9)


def test_closed_region_gives_nan():
    # the extended region closes near -21 dBm
    low, high = model_sim.edges(EXAMPLE, -22)
    assert math.isnan(low) and math.isnan(high)


def test_region_opens_from_level_without_one():
    # halfway from a zero width at 23 GHz to 20 to 26 GHz
    within_step(model_sim.edges(CASES / "no_region.txt", -7), 21.5e9, 24.5e9)
    low, high = model_sim.edges(CASES / "no_region.txt", -12)
    assert math.isnan(low) and math.isnan(high)


def test_sensitivity_map():
    levels = {round(fin / 1e6): level for fin, level in model_sim.sensitivity(EXAMPLE)}
    assert levels[16000] == pytest.approx(3.0)
    assert levels[24100] == pytest.approx(-18.8)
    assert levels[25000] == pytest.approx(-20.9)
    assert levels[15000] is None and levels[34000] is None


# bad parameter files
@pytest.mark.parametrize("name", ["garbled.txt", "falling.txt", "absent.txt"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(ModelError):
        model_sim.edges(CASES / name, 2)


# output parsing
def test_edge_lines_parsed():
    low, high = model_sim.parse_edges("model_edge_low_ghz = 16.240\nmodel_edge_high_ghz = 32.250\n")
    assert (low, high) == (pytest.approx(16.24e9), pytest.approx(32.25e9))


@pytest.mark.parametrize("text", [
    "model_edge_low_ghz = 16.240\n",
    "model_edge_low_ghz = 16.240\nmodel_edge_high_ghz = 32,250\n",
    "model_edge_low_ghz = 32.250\nmodel_edge_high_ghz = 16.240\n",
    "model_edge_low_ghz = nan\nmodel_edge_high_ghz = 32.250\n",
])
def test_bad_edge_lines_fail(text):
    with pytest.raises(ModelError):
        model_sim.parse_edges(text)


def test_short_sensitivity_map_fails():
    text = "".join(f"sens {mhz / 1000:.3f} -3.0\n" for mhz in model_sim.SENSITIVITY_MHZ if mhz != 20000)
    with pytest.raises(ModelError):
        model_sim.parse_sensitivity(text)
