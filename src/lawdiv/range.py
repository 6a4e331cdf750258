"""Division range at 2 dBm: every point of the required band, then each locking edge found and bisected."""

import concurrent.futures
import os
import threading

from . import chain, edges

# edges to 100 MHz at tt, where the model is compared with them, and to 250 MHz elsewhere
STEP = 0.1e9
CORNER_STEP = 0.25e9
# probes beyond the band at 1, 3, 6, 10 and 15 GHz, so far edges need few runs
BRACKETS = (1.0e9, 2.0e9, 3.0e9, 4.0e9, 5.0e9)
AT_ONCE = 2
# runs at once in one search: the three corners' searches start beside the div16 seeds, and
# more would only slow the runs ahead of the test-mode decks
WORKERS = 2
PIN_DBM = 2.0

# Expected edges, from the probe search (what make range-full runs) on the extracted core with
# the lower pair undegenerated and the multiplexer's one-finger input pair (signoff sim of the
# range bench, each corner). Each search first runs the expected edge and the step beyond it, and
# when the edge has moved walks on a step at a time, at most WALK_STEPS, before it falls back to
# the probes or to bisection, so a design change costs runs. Like the probes, this does not check
# every frequency between the band and the edge.
EXPECTED = {
    "tt": (16.988e9, 36.681e9),
    "slow_cold": (15.35e9, 32.1e9),
    "fast_hot": (18.788e9, 39.663e9),
    "slow_hot": (13.444e9, 25.85e9),
}
# the same at other levels, for the margin rows
EXPECTED_AT = {6.0: {"slow_cold": (15.1e9, 32.288e9)}}
WALK_STEPS = 4

# the band that must divide, at the typical corner and at every other corner
BANDS = {"tt": (22.5e9, 25.5e9)}
CORNER_BAND = (23.6e9, 24.6e9)
CENTRE = 24.125e9


def band_points(low, high, spacing=0.5e9):
    count = int(round((high - low) / spacing + 0.4999))
    return [low + (high - low) * k / count for k in range(count + 1)]


class Search:
    """Division at 2 dBm against frequency, with the independent runs side by side."""

    def __init__(self, setup, settle, workers=WORKERS, start=None, step=STEP, name="range", slots=None,
                 pin_dbm=PIN_DBM):
        self.setup = setup
        self.name = name
        self.pin_dbm = pin_dbm
        self.slots = slots or threading.BoundedSemaphore(workers)
        self.step = step
        self.settle = settle
        self.workers = workers
        self.results = {}
        self.lock = threading.Lock()
        self.start = start

    def divides(self, fin):
        """True when every judged output period holds exactly 16 input periods."""
        key = round(fin / 1e6)
        with self.lock:
            if key in self.results:
                return self.results[key]
        with self.slots:
            good, words = self.simulate(fin, f"{self.name}_{key}")
        with self.lock:
            print(f"{self.name} {fin / 1e9:.3f} GHz: {'divides' if good else 'fails'} ({words})", flush=True)
            self.results[key] = good
        return good

    def simulate(self, fin, name):
        stop = self.settle + chain.JUDGED_PERIODS * 16 / fin + 0.2e-9
        analysis = f"""save v(rf_p) v(rf_n) v(div_out)
tran 0.5p {stop} 0 1p
wrdata {name}.txt v(rf_p) v(rf_n) v(div_out)"""
        chain.simulate(self.setup, name, chain.normal_circuit(self.setup, fin, self.pin_dbm), analysis,
                       start=self.start)
        return self.judge(name, fin, stop, (3,), 16)

    def judge(self, name, fin, stop, outputs, nominal):
        """(divides, words) from a record of the input and the output columns."""
        try:
            # the judged window ends two input periods before the record, so that every judged
            # output edge has an input crossing after it
            found = edges.measure_file(self.setup["folder"] / f"{name}.txt", (1, 2), outputs, self.settle,
                                       stop - 2 / fin, nominal)
        except edges.NoDivision as error:
            return False, str(error)
        except edges.EdgeError as error:
            raise chain.SimulationError(f"{name}.txt: {error}") from None
        return found.ratio == nominal, f"ratio {found.ratio:g} over {found.periods} periods"

    def all_of(self, frequencies, workers=None):
        """Results of several frequencies, run side by side."""
        workers = min(workers or self.workers, self.workers)
        if workers <= 1:
            return [self.divides(fin) for fin in frequencies]
        with concurrent.futures.ThreadPoolExecutor(workers) as pool:
            return list(pool.map(self.divides, frequencies))

    def side(self, points, direction, expected=None):
        """Edge of the unbroken dividing range on one side: band points, then a bracket or probes, then bisection."""
        inside = CENTRE
        for point in points:
            if not self.divides(point):
                return self.bisect(inside, point), True
            inside = point
        if expected is not None:
            inside, edge = self.bracket(inside, expected, direction)
            if edge is not None:
                return edge, True

        # probes two at a time, so the far edges cost half the wall time
        edge = inside
        for first in range(0, len(BRACKETS), AT_ONCE):
            probes = [edge + direction * sum(BRACKETS[:k + 1]) for k in range(first, min(first + AT_ONCE, len(BRACKETS)))]
            for probe, good in zip(probes, self.all_of(probes, len(probes))):
                if not good:
                    return self.bisect(inside, probe), True
                inside = probe
        print(f"no failing point within {sum(BRACKETS) / 1e9:.1f} GHz of the band", flush=True)
        return inside, False

    def bracket(self, inside, expected, direction):
        """(last dividing frequency, edge or None) from the expected edge and the step beyond it.

        When both divide, the search walks outward a step at a time, and after WALK_STEPS steps
        without a failing point hands the last dividing frequency back to the probes. When the
        expected edge fails, it walks inward, and after WALK_STEPS steps without a dividing point,
        or on meeting the last dividing frequency that it already has, bisects between that one
        and the last failing point.
        """
        step = direction * self.step
        if (expected - inside) * direction <= 0:
            expected = inside + step
        here, beyond = self.all_of([expected, expected + step], 2)
        if here and not beyond:
            return expected, expected
        if here:
            last = expected + step
            for _ in range(WALK_STEPS):
                if not self.divides(last + step):
                    return last, last
                last += step
            return last, None
        failing = expected
        for _ in range(WALK_STEPS):
            point = failing - step
            if (point - inside) * direction <= 0:
                break
            if self.divides(point):
                return point, point
            failing = point
        return inside, self.bisect(inside, failing)

    def bisect(self, inside, outside):
        """Between a dividing and a failing frequency, the last dividing one to the search's step."""
        while abs(outside - inside) > self.step * 1.001:
            middle = (inside + outside) / 2
            if self.divides(middle):
                inside = middle
            else:
                outside = middle
        return inside

    def edges(self, low, high, expected=(None, None)):
        """(f_low, f_high, both found) around the centre, band points first, then the two sides at once."""
        points = band_points(low, high)
        self.all_of([CENTRE] + points)
        if not self.divides(CENTRE):
            return None
        below = [point for point in points if point < CENTRE][::-1]
        above = [point for point in points if point > CENTRE]
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            lower = pool.submit(self.side, below, -1, expected[0])
            upper = pool.submit(self.side, above, +1, expected[1])
            (f_low, low_found), (f_high, high_found) = lower.result(), upper.result()
        return f_low, f_high, low_found and high_found


def main():
    chain.niceness = chain.SEARCH_NICENESS
    setup = chain.environment()
    settle = float(os.environ.get("LAWDIV_SETTLE", chain.SETTLE))
    pin_dbm = float(os.environ.get("SIGNOFF_PIN_DBM", PIN_DBM))
    start = chain.nominal_start(setup, "range", chain.normal_circuit(setup, CENTRE, pin_dbm))
    search = Search(setup, settle, start=start, step=STEP if setup["corner"] == "tt" else CORNER_STEP,
                    pin_dbm=pin_dbm)
    full = os.environ.get("LAWDIV_RANGE_FULL") == "1"
    known = EXPECTED if pin_dbm == PIN_DBM else EXPECTED_AT.get(pin_dbm, {})
    expected = (None, None) if full else known.get(setup["corner"], (None, None))
    found = search.edges(*BANDS.get(setup["corner"], CORNER_BAND), expected)

    print(f"runs = {len(search.results)}")
    if found is None:
        print("f_low_ghz = nan")
        print("f_high_ghz = nan")
        return
    f_low, f_high, both = found
    print(f"edges_found = {int(both)}")
    print(f"f_low_ghz = {f_low / 1e9:.3f}")
    print(f"f_high_ghz = {f_high / 1e9:.3f}")


if __name__ == "__main__":
    chain.command(main, "range")
