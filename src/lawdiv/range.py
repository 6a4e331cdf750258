"""Division range at 2 dBm: every point of the required band, then each locking edge bisected to 100 MHz."""

import os

from . import chain, edges

STEP = 0.1e9
BRACKET = 0.8e9
WIDENINGS = 2
PIN_DBM = 2.0

# the band that must divide, at the typical corner and at every other corner
BANDS = {"tt": (22.5e9, 25.5e9)}
CORNER_BAND = (23.6e9, 24.6e9)
CENTRE = 24.125e9


def band_points(low, high, spacing=0.5e9):
    count = int(round((high - low) / spacing + 0.4999))
    return [low + (high - low) * k / count for k in range(count + 1)]


class Search:
    def __init__(self, setup, settle):
        self.setup = setup
        self.settle = settle
        self.results = {}

    def divides(self, fin):
        """True when every judged output period holds exactly 16 input periods."""
        key = round(fin / 1e6)
        if key in self.results:
            return self.results[key]
        name = f"range_{key}"
        stop = self.settle + chain.JUDGED_PERIODS * 16 / fin + 0.2e-9
        saves = ["v(rf_p)", "v(rf_n)", "v(div_out)"]
        chain.run(chain.normal_deck(self.setup, fin, PIN_DBM, stop, saves, f"{name}.txt"), name)
        try:
            # the judged window ends two input periods before the record, so that every judged
            # output edge has an input crossing after it
            found = edges.measure_file(self.setup["folder"] / f"{name}.txt", (1, 2), (3,), self.settle,
                                       stop - 2 / fin, 16)
            good = found.ratio == 16
            words = f"ratio {found.ratio:.0f} over {found.periods} periods"
        except edges.NoDivision as error:
            good, words = False, str(error)
        except edges.EdgeError as error:
            raise chain.SimulationError(f"{name}.txt: {error}") from None
        print(f"{fin / 1e9:.3f} GHz: {'divides' if good else 'fails'} ({words})")
        self.results[key] = good
        return good

    def edge(self, inside, outside):
        """Bisect between a dividing and a failing frequency; return the last dividing one."""
        while abs(outside - inside) > STEP * 1.001:
            middle = (inside + outside) / 2
            if self.divides(middle):
                inside = middle
            else:
                outside = middle
        return inside

    def walk(self, points, direction):
        """From the centre across the band points; the edge of the unbroken dividing range."""
        inside = CENTRE
        for point in points:
            if not self.divides(point):
                return self.edge(inside, point)
            inside = point
        return self.outward(inside, direction)

    def outward(self, start, direction):
        """From a dividing band end, find a failing frequency beyond it, widening the bracket."""
        inside = start
        for _ in range(WIDENINGS):
            probe = inside + direction * BRACKET
            if not self.divides(probe):
                return self.edge(inside, probe)
            inside = probe
        print(f"no failing point within {WIDENINGS * BRACKET / 1e9:.1f} GHz of {start / 1e9:.3f} GHz")
        return inside


def main():
    setup = chain.environment()
    settle = float(os.environ.get("LAWDIV_SETTLE", chain.SETTLE))
    search = Search(setup, settle)
    low, high = BANDS.get(setup["corner"], CORNER_BAND)
    points = band_points(low, high)

    if not search.divides(CENTRE):
        print("f_low_ghz = nan")
        print("f_high_ghz = nan")
        return
    below = [point for point in points if point < CENTRE][::-1]
    above = [point for point in points if point > CENTRE]
    f_low = search.walk(below, -1)
    f_high = search.walk(above, +1)

    print(f"runs = {len(search.results)}")
    print(f"f_low_ghz = {f_low / 1e9:.3f}")
    print(f"f_high_ghz = {f_high / 1e9:.3f}")


if __name__ == "__main__":
    chain.command(main, "range")
