import importlib.util
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from lawdiv import edges
from lawdiv.edges import EdgeError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "edges"

spec = importlib.util.spec_from_file_location("make_edges", CASES / "make_edges.py")
make_edges = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_edges)

F_IN = make_edges.F_IN
PERIOD = 1 / F_IN
FIRST_EDGE = make_edges.LEAD + make_edges.DELAY
SINGLE_SCALE = ("ratios.txt", "slips.txt", "free.txt", "jitter.txt")


@pytest.fixture(scope="module")
def cases():
    return make_edges.write_all(CASES)


def end_of(path):
    return float(path.read_text().rsplit("\n", 2)[-2].split()[0])


def judge(path, input_columns, output_columns, **options):
    options.setdefault("single_scale", path.name in SINGLE_SCALE)
    start = options.pop("start", 0.0)
    stop = options.pop("stop", end_of(path))
    return edges.measure_file(path, input_columns, output_columns, start, stop, **options)


# known ratios

def test_divide_by_16_differential_input_cmos_output(cases):
    result = judge(cases["ratio16.txt"], [1, 2], [3])
    assert result.ratio == 16
    assert result.periods == 6
    assert result.counts == (16,) * 6
    assert result.ratio_mean == pytest.approx(16, abs=1e-6)
    assert result.f_out_ghz == pytest.approx(F_IN / 16 / 1e9, rel=1e-6)
    assert result.duty == pytest.approx(0.5, abs=1e-3)


def test_divide_by_16_cml_output(cases):
    result = judge(cases["ratio16.txt"], [1, 2], [5, 6])
    assert result.ratio == 16
    assert result.duty == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("column, ratio", [(2, 2), (3, 8), (4, 16), (5, 32)])
def test_known_ratios(cases, column, ratio):
    result = judge(cases["ratios.txt"], [1], [column], nominal=ratio)
    assert result.ratio == ratio
    assert result.ratio_mean == pytest.approx(ratio, abs=1e-6)
    assert result.f_out_ghz == pytest.approx(F_IN / ratio / 1e9, rel=1e-6)


@pytest.mark.parametrize("column, ratio", [(3, 8), (5, 32)])
def test_factor_of_two_is_seen(cases, column, ratio):
    assert judge(cases["ratios.txt"], [1], [column], nominal=16).ratio == ratio


# polarity and swapped columns

@pytest.mark.parametrize("input_columns, output_columns", [
    ([1, 2], [4]),
    ([1, 2], [6, 5]),
    ([2, 1], [3]),
    ([2, 1], [6, 5]),
])
def test_swapped_polarity_still_reads_16(cases, input_columns, output_columns):
    result = judge(cases["ratio16.txt"], input_columns, output_columns)
    assert result.ratio == 16
    assert result.ratio_mean == pytest.approx(16, abs=1e-6)


def test_inverted_output_duty(cases):
    # high and low halves are equal here, so an inverted output keeps 0.5
    assert judge(cases["ratio16.txt"], [1, 2], [4]).duty == pytest.approx(0.5, abs=1e-3)


def test_swapped_input_and_output_columns(cases):
    path = cases["ratio16.txt"]
    with pytest.raises(EdgeError, match="do not span"):
        judge(path, [3], [1, 2])
    result = judge(path, [3], [1, 2], start=1.5e-9, stop=3.5e-9)
    assert result.ratio == 0
    assert result.ratio_mean == pytest.approx(1 / 16, rel=0.05)


# odd periods

def test_one_slip_in_40_reads_17(cases):
    result = judge(cases["slips.txt"], [1], [2])
    assert result.locked
    assert result.ratio == 17
    assert result.periods >= 38
    # the mean alone would round back to 16
    assert round(result.ratio_mean) == 16
    assert result.worst_start == pytest.approx(
        (make_edges.LEAD + make_edges.DELAY + 16 * make_edges.SLIP_AT) * PERIOD, abs=PERIOD / 20)


def test_one_short_period_reads_15(cases):
    result = judge(cases["slips.txt"], [1], [3])
    assert result.ratio == 15
    assert round(result.ratio_mean) == 16


@pytest.mark.parametrize("column", [4, 5])
def test_15_and_17_in_either_order(cases, column):
    # equally far from 16, so the larger count is reported
    result = judge(cases["slips.txt"], [1], [column])
    assert result.ratio == 17
    assert sorted(set(result.counts)) == [15, 16, 17]


@pytest.mark.parametrize("column", [6, 7])
def test_worst_found_in_either_order(cases, column):
    result = judge(cases["slips.txt"], [1], [column])
    assert result.ratio == 14
    assert sorted(set(result.counts)) == [14, 16, 17]


def test_nominal_sets_the_worst(cases):
    # against a nominal of 14 the 17 is the worst
    assert judge(cases["slips.txt"], [1], [6], nominal=14).ratio == 17


# lock

def window(mean, first, periods):
    """Start and stop around output periods first to first + periods of a steady output."""
    start = max(0.0, FIRST_EDGE + mean * first - mean / 2) * PERIOD
    return {"start": start, "stop": (FIRST_EDGE + mean * (first + periods) + mean / 2) * PERIOD}


@pytest.mark.parametrize("column, mean", [(2, make_edges.FREE_SLOW), (3, make_edges.FREE_FAST)])
@pytest.mark.parametrize("periods", [3, 5, 11, 40])
def test_free_running_output_fails(cases, column, mean, periods):
    result = judge(cases["free.txt"], [1], [column], min_periods=3, **window(mean, 0, periods))
    assert result.periods == periods
    # every period rounds to 16, so only the mean shows it
    assert set(result.counts) == {16}
    assert not result.locked
    assert result.ratio_mean == pytest.approx(mean, abs=0.005)
    assert result.ratio == result.ratio_mean
    assert not 15.95 <= result.ratio <= 16.05


@pytest.mark.parametrize("column, ratio", [(4, 14), (5, 18)])
def test_far_period_beats_a_free_running_mean(cases, column, ratio):
    # 16.3 with one period of 14.3, and 15.7 with one of 17.7
    result = judge(cases["free.txt"], [1], [column])
    assert not result.locked
    assert result.ratio == ratio
    assert abs(result.ratio_mean - 16) < abs(ratio - 16)


@pytest.mark.parametrize("periods", [3, 6, 40])
def test_locked_output_with_jitter_reads_16(cases, periods):
    path = cases["jitter.txt"]
    for first in range(make_edges.FREE_PERIODS - periods + 1):
        result = judge(path, [1], [2], min_periods=3, **window(16, first, periods))
        assert result.periods == periods
        assert result.locked
        assert result.ratio == 16
        assert result.lines()[0] == "ratio = 16"


@pytest.mark.parametrize("periods", [3, 5, 11, 40])
def test_ratio_leaves_the_rows_with_the_mean(periods):
    for mean in np.arange(15.5, 16.5, 0.01):
        counts = [mean] * periods
        time = make_edges.grid(make_edges.cycles_for(counts))
        output = make_edges.square(time, counts)
        result = edges.count_division(time, make_edges.sine(time), output,
                                      min_periods=3, **window(mean, 0, periods))
        assert result.periods == periods
        if not 15.95 <= result.ratio_mean <= 16.05:
            assert not 15.95 <= result.ratio <= 16.05, (mean, result)
        if result.ratio == 16:
            assert abs(result.ratio_mean - 16) <= edges.LOCK_TOLERANCE, (mean, result)


def test_core_nominal_of_2_stays_exact(cases):
    result = judge(cases["ratios.txt"], [1], [2], nominal=2)
    assert result.locked
    assert result.lines()[0] == "ratio = 2"


# edges and hysteresis

def test_output_edges_on_input_edges():
    time = make_edges.grid(120)
    wave = make_edges.sine(time)
    output = make_edges.square(time, [16] * 6, delay=0.0)
    result = edges.count_division(time, wave, output, 0.0, time[-1])
    assert result.ratio == 16
    assert result.counts == (16,) * 6


def test_hysteresis_rejects_a_glitch():
    time = make_edges.grid(120)
    wave = make_edges.sine(time)
    output = make_edges.square(time, [16] * 6)

    # dip to 0.5 V, below the 0.6 V threshold but inside the band, mid-way through a high phase
    middle = (make_edges.LEAD + make_edges.DELAY + 16 * 2 + 4) * PERIOD
    glitch = 0.7 * np.clip(1 - np.abs(time - middle) / (0.5 * PERIOD), 0, None)
    output = output - glitch

    result = edges.count_division(time, wave, output, 0.0, time[-1])
    assert result.ratio == 16
    assert result.periods == 6
    bare = edges.count_division(time, wave, output, 0.0, time[-1], output_hysteresis=0.0)
    assert bare.ratio != 16
    assert bare.periods == 7


def test_crossing_time_is_interpolated():
    time = np.linspace(0.0, 4.0, 9)
    values = np.array([-1.0, -1.0, 0.5, 1.0, 1.0, -0.5, -1.0, -1.0, 1.0])
    rising, falling = edges.crossings(time, values, 0.0, 0.2)
    assert rising == pytest.approx([0.5 + 0.5 * 2 / 3, 3.5 + 0.5 * 0.5])
    assert falling == pytest.approx([2.0 + 0.5 * 2 / 3])


# failures

@pytest.mark.parametrize("name, message", [
    ("truncated.txt", "cut off"),
    ("short_row.txt", "fields"),
    ("garbled.txt", "non-numeric"),
    ("empty.txt", "empty"),
    ("backwards.txt", "does not increase"),
    ("stuck.txt", "swings"),
    ("missing.txt", "no such file"),
])
def test_bad_file_fails(cases, name, message):
    path = CASES / name
    with pytest.raises(EdgeError, match=message):
        edges.measure_file(path, [1, 2], [3], 0.0, 3e-9)
    assert edges.main([str(path), "--input-cols", "1", "2", "--output-cols", "3",
                       "--from", "0", "--to", "3n"]) == 1


def test_window_with_too_few_periods_fails(cases):
    path = cases["good.txt"]
    assert edges.measure_file(path, [1, 2], [3], 0.0, end_of(path)).periods == 5
    with pytest.raises(EdgeError, match="2 output periods"):
        edges.measure_file(path, [1, 2], [3], 0.0, 2e-9)
    with pytest.raises(EdgeError, match="at least 8"):
        edges.measure_file(path, [1, 2], [3], 0.0, end_of(path), min_periods=8)


def test_window_outside_the_record_fails(cases):
    path = cases["good.txt"]
    with pytest.raises(EdgeError, match="outside the record"):
        edges.measure_file(path, [1, 2], [3], 0.0, 1e-6)
    with pytest.raises(EdgeError, match="empty"):
        edges.measure_file(path, [1, 2], [3], 2e-9, 1e-9)


def test_output_that_never_crosses_fails(cases):
    with pytest.raises(EdgeError, match="output never crosses"):
        edges.measure_file(cases["good.txt"], [1, 2], [3], 0.0, 3e-9, output_threshold=1.5)


def test_wrong_layout_or_column_fails(cases):
    with pytest.raises(EdgeError, match="not the same time"):
        judge(cases["ratios.txt"], [1], [2], single_scale=False)
    with pytest.raises(EdgeError, match="not a single-scale"):
        judge(cases["ratio16.txt"], [1, 2], [3], single_scale=True)
    with pytest.raises(EdgeError, match="column 9"):
        judge(cases["ratio16.txt"], [1, 2], [9])


def test_values_out_of_range_fail(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" 0.0e+00  1.0e+00 \n 1.0e-12  nan \n")
    with pytest.raises(EdgeError, match="non-numeric"):
        edges.read_wrdata(path)


# command line

def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "lawdiv.edges", *arguments],
                          capture_output=True, text=True, env=environment, timeout=60)


def figures_of(path):
    """The figures that the command line prints for a whole single-scale case."""
    done = run(str(path), "--single-scale", "--input-cols", "1", "--output-cols", "2",
               "--from", "0", "--to", f"{end_of(path)!r}", "--nominal", "16")
    assert done.returncode == 0, done.stderr
    return dict(line.split(" = ") for line in done.stdout.splitlines())


def test_command_line_prints_the_figures(cases):
    figures = figures_of(cases["slips.txt"])
    assert list(figures) == ["ratio", "periods", "ratio_mean", "f_out_ghz", "duty"]
    assert float(figures["ratio"]) == 17
    assert float(figures["duty"]) == pytest.approx(0.5, abs=1e-3)


def test_command_line_prints_a_free_running_mean(cases):
    figures = figures_of(cases["free.txt"])
    assert figures["ratio"] == figures["ratio_mean"]
    assert float(figures["ratio"]) == pytest.approx(make_edges.FREE_SLOW, abs=0.005)


def test_command_line_fails_on_a_truncated_file(cases):
    done = run(str(CASES / "truncated.txt"), "--input-cols", "1", "2", "--output-cols", "3",
               "--from", "0", "--to", "3n")
    assert done.returncode != 0
    assert "cut off" in done.stderr
    assert "ratio" not in done.stdout


def test_command_line_rejects_a_bad_time(cases):
    done = run(str(cases["good.txt"]), "--input-cols", "1", "--output-cols", "3",
               "--from", "zero", "--to", "3n")
    assert done.returncode != 0


# a stalled divider is a figure, a broken file is not

def test_stalled_output_prints_nan_when_asked(cases):
    path = cases["good.txt"]
    window = ["--input-cols", "1", "2", "--output-cols", "3", "--from", "0", "--to", "3n",
              "--output-threshold", "1.5"]
    assert edges.main([str(path), *window]) == 1
    done = run(str(path), *window, "--stall-is-figure")
    assert done.returncode == 0
    assert "ratio = nan" in done.stdout.split("\n")


def test_broken_file_still_fails_with_stall_option(cases):
    path = CASES / "truncated.txt"
    done = run(str(path), "--input-cols", "1", "2", "--output-cols", "3", "--from", "0", "--to", "3n",
               "--stall-is-figure")
    assert done.returncode == 1
    assert "ratio" not in done.stdout


def test_dying_wave_at_the_divided_rate_fails():
    time = make_edges.grid(120)
    wave = make_edges.sine(time)
    output = make_edges.square(time, [16] * 6)
    middle = 0.5 * (output.max() + output.min())
    # from 30 to 21 mV peak to peak over the record, as a kick ringing down
    decay = np.exp(-time / time[-1] * np.log(20 / 14))
    dying = 0.5 + (output - middle) / np.ptp(output) * 0.03 * decay
    with pytest.raises(edges.NoDivision, match="falls"):
        edges.count_division(time, wave, dying, 0.0, time[-1])
    steady = 0.5 + (output - middle) / np.ptp(output) * 0.03
    assert edges.count_division(time, wave, steady, 0.0, time[-1]).ratio == 16


def test_judged_gives_the_lines_or_a_stall(cases, tmp_path):
    division, lines = edges.judged(cases["ratio16.txt"], [1, 2], [3], 0.0, end_of(cases["ratio16.txt"]))
    assert division.ratio == 16
    assert lines == division.lines()

    time = make_edges.grid(120)
    wave = make_edges.sine(time)
    flat = np.full_like(time, 1.2)
    rows = np.column_stack([time, wave, time, -wave, time, flat])
    path = tmp_path / "stalled.txt"
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    division, lines = edges.judged(path, [1, 2], [3], 0.0, time[-1])
    assert division is None
    assert lines[0].startswith("no division: ")
    assert lines[1] == "ratio = nan"
