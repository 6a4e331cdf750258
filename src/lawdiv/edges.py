"""Division ratio of a divider, counted from ngspice wrdata waveforms."""

import argparse
import dataclasses
import pathlib
import sys

import numpy as np

# digits, signs, exponent and whitespace only, so nan, inf and stray text fail
NUMBER_CHARACTERS = frozenset("0123456789.eE+- \t\n")

# default band on each side of the threshold, as a share of the peak-to-peak swing
HYSTERESIS_SHARE = 0.1

MIN_SWING = 0.02
# last judged output period's swing against the first's, below which the wave is dying
MIN_SWING_KEPT = 0.8
MIN_PERIODS = 4
NOMINAL = 16

# Largest gap between the mean output period and the mean of the rounded periods, in input
# periods, for an output that counts as locked. A locked output's edges keep their phase to the
# input, so the gap is only their drift across the window shared out over its periods. In any
# window of 3 or more periods it stayed under 0.0017 in div16 and mode_exit records and under
# 0.0002 in core records (0.5 ps steps, extracted core, all three corners), and reached 0.003
# at the slow_cold range's last dividing point, 24.85 GHz. A free-running output slips the same
# part of an input period in every period, 0.3 at 16.3 or 15.7. The tolerance must stay below
# the rows' 0.05, because inside it the worst rounded period is printed, not the mean.
LOCK_TOLERANCE = 0.02

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class EdgeError(ValueError):
    """A waveform or window that cannot give a division figure."""


class NoDivision(EdgeError):
    """A sound record whose output does not toggle enough to be counted."""


@dataclasses.dataclass(frozen=True)
class Division:
    ratio: float
    periods: int
    ratio_mean: float
    f_out_ghz: float
    duty: float
    counts: tuple
    worst_start: float
    locked: bool

    def lines(self):
        figure = f"{self.ratio:.0f}" if float(self.ratio).is_integer() else f"{self.ratio:.6f}"
        return [
            f"ratio = {figure}",
            f"periods = {self.periods}",
            f"ratio_mean = {self.ratio_mean:.6f}",
            f"f_out_ghz = {self.f_out_ghz:.6f}",
            f"duty = {self.duty:.6f}",
        ]


# wrdata files

def read_wrdata(path, single_scale=False):
    """Time and vectors of a wrdata file, vectors as columns of a 2-D array.

    By default every vector has its own time column (time v1 time v2 ...), as
    ngspice writes it. With single_scale the file is time v1 v2 ..., as written
    after `set wr_singlescale`.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise EdgeError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise EdgeError(f"{path}: file is empty")

    # ngspice ends every row with a newline, so a missing one means a cut file
    if not text.endswith("\n"):
        raise EdgeError(f"{path}: last line is cut off (no final newline)")
    stray = set(text) - NUMBER_CHARACTERS
    if stray:
        raise EdgeError(f"{path}: non-numeric text {''.join(sorted(stray))!r}")

    rows = text[:-1].split("\n")
    widths = np.array([len(row.split()) for row in rows])
    width = widths[0]
    odd = np.flatnonzero(widths != width)
    if odd.size:
        line = odd[0] + 1
        raise EdgeError(f"{path}: line {line} has {widths[odd[0]]} fields, line 1 has {width}")
    if width < 2:
        raise EdgeError(f"{path}: need a time column and at least one vector")
    try:
        table = np.array(text.split(), dtype=float).reshape(len(rows), width)
    except ValueError as problem:
        raise EdgeError(f"{path}: unreadable number ({problem})") from None

    time = table[:, 0]
    if single_scale:
        if width >= 4 and width % 2 == 0 and all(
                np.array_equal(table[:, column], time) for column in range(2, width, 2)):
            raise EdgeError(f"{path}: every other column repeats time, so this is not a "
                            "single-scale file")
        vectors = table[:, 1:]
    else:
        if width % 2:
            raise EdgeError(f"{path}: {width} columns, but time/value pairs need an even "
                            "number (single-scale file?)")
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], time):
                raise EdgeError(f"{path}: column {column + 1} is not the same time as "
                                "column 1 (single-scale file?)")
        vectors = table[:, 1::2]

    if len(time) < 2 or not np.all(np.diff(time) > 0):
        bad = np.flatnonzero(np.diff(time) <= 0)
        where = f" at line {bad[0] + 2}" if bad.size else ""
        raise EdgeError(f"{path}: time does not increase{where}")
    if not np.all(np.isfinite(vectors)):
        raise EdgeError(f"{path}: values out of range")
    return time, vectors


def pick(vectors, columns):
    """One vector, or the difference of two, by position counted from 1."""
    columns = list(columns)
    if len(columns) not in (1, 2):
        raise EdgeError(f"give one column or a differential pair, not {columns}")
    for column in columns:
        if not 1 <= column <= vectors.shape[1]:
            raise EdgeError(f"column {column} asked for, the file has {vectors.shape[1]} vectors")
    signal = vectors[:, columns[0] - 1]
    if len(columns) == 2:
        signal = signal - vectors[:, columns[1] - 1]
    return signal


# crossings

def crossings(time, values, threshold, hysteresis):
    """Rising and falling threshold crossing times, with hysteresis.

    A crossing counts once the signal has left the band threshold +- hysteresis
    on the far side. Its time is interpolated at the threshold itself.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if hysteresis < 0:
        raise EdgeError("hysteresis must not be negative")

    state = np.zeros(values.size, dtype=np.int8)
    state[values > threshold + hysteresis] = 1
    state[values < threshold - hysteresis] = -1
    decided = np.flatnonzero(state)
    sides = state[decided]
    change = np.flatnonzero(sides[1:] != sides[:-1]) + 1

    # last threshold crossing before the sample that left the band
    above = values >= threshold
    up = np.flatnonzero(~above[:-1] & above[1:])
    down = np.flatnonzero(above[:-1] & ~above[1:])

    def times(steps, leaving):
        if leaving.size == 0:
            return np.empty(0)
        index = steps[np.searchsorted(steps, leaving, side="left") - 1]
        fraction = (threshold - values[index]) / (values[index + 1] - values[index])
        return time[index] + fraction * (time[index + 1] - time[index])

    rising = decided[change[sides[change] == 1]]
    falling = decided[change[sides[change] == -1]]
    return times(up, rising), times(down, falling)


def band(values, threshold, hysteresis, min_swing, name, failure=EdgeError):
    swing = float(np.ptp(values))
    if swing < min_swing:
        raise failure(f"{name} swings {swing:.3g} V in the window, less than {min_swing:g} V")
    if threshold is None:
        threshold = 0.5 * (float(np.max(values)) + float(np.min(values)))
    if hysteresis is None:
        hysteresis = HYSTERESIS_SHARE * swing
    return threshold, hysteresis


# division

def count_division(time, input_signal, output_signal, start, stop, nominal=NOMINAL, *,
                   input_threshold=None, input_hysteresis=None,
                   output_threshold=None, output_hysteresis=None,
                   min_periods=MIN_PERIODS, min_swing=MIN_SWING):
    """Worst output period inside [start, stop], counted in input periods.

    Each output period is counted as the input phase advance between its two
    rising output crossings, rounded. The figure is the count farthest from
    nominal, and on a tie the larger one. When the mean period over the window
    strays from the mean of those counts by more than LOCK_TOLERANCE, the
    output is not locked to the input, and the mean itself joins the counts
    that the figure is chosen from. A threshold left as None is the middle of
    the swing in the window, a hysteresis left as None is a tenth of that
    swing.
    """
    time = np.asarray(time, dtype=float)
    input_signal = np.asarray(input_signal, dtype=float)
    output_signal = np.asarray(output_signal, dtype=float)
    if time.ndim != 1 or input_signal.shape != time.shape or output_signal.shape != time.shape:
        raise EdgeError("time, input and output must be 1-D and of equal length")
    if time.size < 2 or not np.all(np.diff(time) > 0):
        raise EdgeError("time does not increase")
    if not (np.all(np.isfinite(input_signal)) and np.all(np.isfinite(output_signal))):
        raise EdgeError("waveform holds values out of range")
    if not start < stop:
        raise EdgeError(f"window from {start:g} s to {stop:g} s is empty")
    # allow one time step of slack for the rounding of printed times
    if start < time[0] - (time[1] - time[0]) or stop > time[-1] + (time[-1] - time[-2]):
        raise EdgeError(f"window {start:g} s to {stop:g} s is outside the record "
                        f"{time[0]:g} s to {time[-1]:g} s")
    if nominal <= 0 or min_periods < 1:
        raise EdgeError("nominal and min_periods must be positive")

    inside = (time >= start) & (time <= stop)
    input_threshold, input_hysteresis = band(
        input_signal[inside], input_threshold, input_hysteresis, min_swing, "input")
    output_threshold, output_hysteresis = band(
        output_signal[inside], output_threshold, output_hysteresis, min_swing, "output", NoDivision)

    input_rising, _ = crossings(time, input_signal, input_threshold, input_hysteresis)
    output_rising, output_falling = crossings(
        time, output_signal, output_threshold, output_hysteresis)
    if input_rising.size < 2:
        raise EdgeError("input never crosses its threshold")
    if output_rising.size == 0:
        raise NoDivision("output never crosses its threshold")

    edges = output_rising[(output_rising >= start) & (output_rising <= stop)]
    periods = edges.size - 1
    if periods < min_periods:
        raise NoDivision(f"window holds {max(periods, 0)} output periods, "
                        f"at least {min_periods} are needed")

    # a start kick ringing down crosses its threshold at the divided rate for a while
    first = np.ptp(output_signal[(time >= edges[0]) & (time <= edges[1])])
    last = np.ptp(output_signal[(time >= edges[-2]) & (time <= edges[-1])])
    if last < MIN_SWING_KEPT * first:
        raise NoDivision(f"output swing falls from {first * 1e3:.3g} to {last * 1e3:.3g} mV across the window")

    # input phase at each output edge, in input periods
    index = np.searchsorted(input_rising, edges, side="right") - 1
    if index[0] < 0 or index[-1] + 1 >= input_rising.size:
        raise EdgeError("input crossings do not span the judged output edges")
    before = input_rising[index]
    after = input_rising[index + 1]
    phase = index + (edges - before) / (after - before)

    # counting by phase keeps an output edge that lands on an input edge from
    # splitting one period of 16 into 15 and 17
    counts = np.rint(np.diff(phase)).astype(int)
    distance = np.abs(counts - nominal)

    # a tie between a short and a long period reports the long one, whatever the order
    worst = max(range(counts.size), key=lambda period: (distance[period], counts[period]))

    # lock
    ratio_mean = float((phase[-1] - phase[0]) / periods)
    locked = abs(ratio_mean - counts.sum() / periods) <= LOCK_TOLERANCE
    ratio = float(counts[worst])
    if not locked and (abs(ratio_mean - nominal), ratio_mean) > (abs(ratio - nominal), ratio):
        ratio = ratio_mean

    # duty from the falling crossing inside each period
    fall = np.searchsorted(output_falling, edges[:-1], side="right")
    if fall[-1] >= output_falling.size or np.any(output_falling[fall] >= edges[1:]):
        raise NoDivision("output period without a falling crossing")
    high = output_falling[fall] - edges[:-1]
    duty = float(np.mean(high / np.diff(edges)))

    span = edges[-1] - edges[0]
    return Division(
        ratio=ratio,
        periods=int(periods),
        ratio_mean=ratio_mean,
        f_out_ghz=float(periods / span / 1e9),
        duty=duty,
        counts=tuple(int(count) for count in counts),
        worst_start=float(edges[worst]),
        locked=bool(locked),
    )


def measure_file(path, input_columns, output_columns, start, stop, nominal=NOMINAL, *,
                 single_scale=False, input_threshold=None, input_hysteresis=None,
                 output_threshold=None, output_hysteresis=None,
                 min_periods=MIN_PERIODS, min_swing=MIN_SWING):
    """count_division on a wrdata file, vectors chosen by position from 1.

    A pair of columns is taken as a differential signal and judged at zero
    unless a threshold is given.
    """
    time, vectors = read_wrdata(path, single_scale)
    input_signal = pick(vectors, input_columns)
    output_signal = pick(vectors, output_columns)
    if input_threshold is None and len(list(input_columns)) == 2:
        input_threshold = 0.0
    if output_threshold is None and len(list(output_columns)) == 2:
        output_threshold = 0.0
    return count_division(
        time, input_signal, output_signal, start, stop, nominal,
        input_threshold=input_threshold, input_hysteresis=input_hysteresis,
        output_threshold=output_threshold, output_hysteresis=output_hysteresis,
        min_periods=min_periods, min_swing=min_swing)



def judged(path, input_columns, output_columns, start, stop, nominal=NOMINAL):
    """measure_file and its printed lines; an output that stalls gives None and ratio = nan."""
    try:
        division = measure_file(path, input_columns, output_columns, start, stop, nominal)
    except NoDivision as problem:
        return None, [f"no division: {problem}", "ratio = nan"]
    return division, division.lines()


# command line

def seconds(text):
    """A time in seconds, with an optional f, p, n, u or m suffix (20n)."""
    scale = 1.0
    body = text.strip()
    if body and body[-1].lower() in SUFFIXES:
        scale = SUFFIXES[body[-1].lower()]
        body = body[:-1]
    try:
        value = float(body) * scale
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a time: {text!r}") from None
    if not np.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a time: {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lawdiv.edges", description=__doc__,
        epilog="Columns count the vectors of the wrdata command from 1, time columns "
               "left out. Two columns are a differential pair (first minus second).")
    parser.add_argument("file")
    parser.add_argument("--input-cols", type=int, nargs="+", required=True, metavar="N")
    parser.add_argument("--output-cols", type=int, nargs="+", required=True, metavar="N")
    parser.add_argument("--from", dest="start", type=seconds, required=True, metavar="T")
    parser.add_argument("--to", dest="stop", type=seconds, required=True, metavar="T")
    parser.add_argument("--nominal", type=int, default=NOMINAL)
    parser.add_argument("--single-scale", action="store_true",
                        help="file written with wr_singlescale set")
    parser.add_argument("--input-threshold", type=float, metavar="V")
    parser.add_argument("--input-hysteresis", type=float, metavar="V")
    parser.add_argument("--output-threshold", type=float, metavar="V")
    parser.add_argument("--output-hysteresis", type=float, metavar="V")
    parser.add_argument("--min-periods", type=int, default=MIN_PERIODS)
    parser.add_argument("--min-swing", type=float, default=MIN_SWING, metavar="V")
    parser.add_argument("--stall-is-figure", action="store_true",
                        help="print ratio = nan, and exit 0, when a sound record shows no division")
    options = parser.parse_args(argv)

    try:
        division = measure_file(
            options.file, options.input_cols, options.output_cols,
            options.start, options.stop, options.nominal,
            single_scale=options.single_scale,
            input_threshold=options.input_threshold,
            input_hysteresis=options.input_hysteresis,
            output_threshold=options.output_threshold,
            output_hysteresis=options.output_hysteresis,
            min_periods=options.min_periods, min_swing=options.min_swing)
    except NoDivision as problem:
        if not options.stall_is_figure:
            print(f"edges: {problem}", file=sys.stderr)
            return 1
        print(f"no division: {problem}")
        print("ratio = nan")
        return 0
    except EdgeError as problem:
        print(f"edges: {problem}", file=sys.stderr)
        return 1
    print("\n".join(division.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
