import pytest

from lawdiv import range as search_range


class Window(search_range.Search):
    """A divider that divides exactly between two frequencies, with no simulation."""

    def __init__(self, low, high, workers=1):
        super().__init__({}, 0.0, workers)
        self.low, self.high = low, high
        self.asked = []

    def simulate(self, fin, name):
        self.asked.append(fin)
        good = self.low <= fin <= self.high
        return good, "window"


def test_edges_outside_the_band_found_to_100_mhz():
    f_low, f_high, both = Window(21.93e9, 26.31e9).edges(22.5e9, 25.5e9)
    assert 21.93e9 <= f_low <= 21.93e9 + search_range.STEP
    assert 26.31e9 - search_range.STEP <= f_high <= 26.31e9
    assert both


def test_edge_inside_the_band_is_the_unbroken_range():
    window = Window(23.27e9, 27e9)
    f_low, f_high, both = window.edges(22.5e9, 25.5e9)
    assert 23.27e9 <= f_low <= 23.27e9 + search_range.STEP
    assert 27e9 - search_range.STEP <= f_high <= 27e9
    assert 23.0e9 in window.asked


def test_far_edges_found_within_the_probe_count():
    f_low, f_high, both = Window(18.45e9, 29.9e9).edges(22.5e9, 25.5e9)
    assert 18.45e9 <= f_low <= 18.45e9 + search_range.STEP
    assert 29.9e9 - search_range.STEP <= f_high <= 29.9e9
    assert both


def test_edge_beyond_the_probes_is_reported_as_not_found():
    f_low, f_high, both = Window(5e9, 45e9).edges(22.5e9, 25.5e9)
    assert f_low == pytest.approx(22.5e9 - sum(search_range.BRACKETS))
    assert f_high == pytest.approx(25.5e9 + sum(search_range.BRACKETS))
    assert not both


def test_side_by_side_runs_give_the_same_edges():
    one = Window(21.93e9, 26.31e9, workers=1).edges(23.6e9, 24.6e9)
    three = Window(21.93e9, 26.31e9, workers=3).edges(23.6e9, 24.6e9)
    assert one == three


def test_centre_that_fails_gives_no_edges():
    assert Window(25e9, 26e9).edges(23.6e9, 24.6e9) is None


def test_band_points_at_most_half_a_gigahertz_apart():
    points = search_range.band_points(22.5e9, 25.5e9)
    assert points[0] == 22.5e9 and points[-1] == 25.5e9
    assert max(b - a for a, b in zip(points, points[1:])) <= 0.5e9 + 1
    assert len(search_range.band_points(23.6e9, 24.6e9)) == 3


def test_corner_search_stops_at_its_coarser_step():
    window = Window(21.93e9, 26.31e9)
    window.step = search_range.CORNER_STEP
    f_low, f_high, both = window.edges(23.6e9, 24.6e9)
    assert 21.93e9 <= f_low <= 21.93e9 + search_range.CORNER_STEP
    assert 26.31e9 - search_range.CORNER_STEP <= f_high <= 26.31e9
    assert f_low > 21.93e9 + search_range.STEP or f_high < 26.31e9 - search_range.STEP
    assert both


def test_bracket_around_the_expected_edges_needs_few_runs():
    window = Window(16.25e9, 31.22e9)
    f_low, f_high, both = window.edges(22.5e9, 25.5e9, (16.3e9, 31.1e9))
    assert 16.25e9 <= f_low <= 16.25e9 + search_range.STEP
    assert 31.22e9 - search_range.STEP <= f_high <= 31.22e9
    assert both
    # centre and seven band points, each side's expected edge and the step beyond, and one step
    # of walk on the upper side, whose edge lies a step beyond the expected one
    assert len(window.asked) == 8 + 2 * 2 + 1


def test_edge_nearer_than_its_bracket_is_still_found():
    f_low, f_high, both = Window(20.1e9, 27.3e9).edges(22.5e9, 25.5e9, (16.3e9, 31.1e9))
    assert 20.1e9 <= f_low <= 20.1e9 + search_range.STEP
    assert 27.3e9 - search_range.STEP <= f_high <= 27.3e9
    assert both


def test_edge_beyond_its_bracket_is_still_found():
    f_low, f_high, both = Window(13.7e9, 35.05e9).edges(22.5e9, 25.5e9, (16.3e9, 31.1e9))
    assert 13.7e9 <= f_low <= 13.7e9 + search_range.STEP
    assert 35.05e9 - search_range.STEP <= f_high <= 35.05e9
    assert both


def test_expected_edge_inside_the_band_uses_the_far_end_alone():
    window = Window(21.93e9, 24.85e9)
    window.step = search_range.CORNER_STEP
    f_low, f_high, both = window.edges(23.6e9, 24.6e9, (22.0e9, 24.7e9))
    assert 24.85e9 - search_range.CORNER_STEP <= f_high <= 24.85e9
    assert 21.93e9 <= f_low <= 21.93e9 + search_range.CORNER_STEP
    assert 24.3e9 not in window.asked
    assert both


def test_edge_a_few_steps_inside_its_expected_edge_is_walked_to():
    window = Window(16.55e9, 30.85e9)
    f_low, f_high, both = window.edges(22.5e9, 25.5e9, (16.3e9, 31.1e9))
    assert 16.55e9 <= f_low <= 16.55e9 + search_range.STEP
    assert 30.85e9 - search_range.STEP <= f_high <= 30.85e9
    assert both
    # each side's two first runs, then three steps inward on each side
    assert len(window.asked) == 8 + 2 * 2 + 3 + 3
