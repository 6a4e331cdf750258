import pytest

from lawdiv import range as search_range


class Window(search_range.Search):
    """A divider that divides exactly between two frequencies, with no simulation."""

    def __init__(self, low, high):
        super().__init__({}, 0.0)
        self.low, self.high = low, high
        self.asked = []

    def divides(self, fin):
        self.asked.append(fin)
        return self.low <= fin <= self.high


def edges(low, high, band=(22.5e9, 25.5e9)):
    window = Window(low, high)
    points = search_range.band_points(*band)
    below = [point for point in points if point < search_range.CENTRE][::-1]
    above = [point for point in points if point > search_range.CENTRE]
    return window.walk(below, -1), window.walk(above, +1), window


def test_edges_outside_the_band_found_to_100_mhz():
    f_low, f_high, _ = edges(21.93e9, 26.31e9)
    assert 21.93e9 <= f_low <= 21.93e9 + search_range.STEP
    assert 26.31e9 - search_range.STEP <= f_high <= 26.31e9


def test_edge_inside_the_band_is_the_unbroken_range():
    f_low, f_high, window = edges(23.27e9, 27e9)
    assert 23.27e9 <= f_low <= 23.27e9 + search_range.STEP
    assert f_high >= 25.5e9
    assert 23.0e9 in window.asked


def test_edge_beyond_the_bracket_reports_the_last_dividing_probe():
    f_low, f_high, _ = edges(10e9, 40e9)
    assert f_low == pytest.approx(22.5e9 - search_range.WIDENINGS * search_range.BRACKET)
    assert f_high == pytest.approx(25.5e9 + search_range.WIDENINGS * search_range.BRACKET)


def test_band_points_at_most_half_a_gigahertz_apart():
    points = search_range.band_points(22.5e9, 25.5e9)
    assert points[0] == 22.5e9 and points[-1] == 25.5e9
    assert max(b - a for a, b in zip(points, points[1:])) <= 0.5e9 + 1
    assert len(search_range.band_points(23.6e9, 24.6e9)) == 3
