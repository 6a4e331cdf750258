import numpy as np
import pytest

from lawdiv import edges, quadrature
from lawdiv.quadrature import QuadratureError

F_OUT = 24.125e9 / 4
STEP = 1e-12
RECORD = 8e-9
START = 3e-9
STOP = 7e-9
LEVEL = 2.1
AMPLITUDE = 0.3
NOISE = 0.001


def grid(step=STEP):
    return np.arange(0.0, RECORD + step / 2, step)


def output(time, lag_deg=0.0, amplitude=AMPLITUDE, shape="sine", frequency=F_OUT):
    """Differential wave at fin/4, lag_deg behind a sine that rises through zero at time 0."""
    angle = 2 * np.pi * frequency * time - np.radians(lag_deg)
    if shape == "sine":
        return amplitude * np.sin(angle)
    return amplitude * np.tanh(3 * np.sin(angle)) / np.tanh(3)


def clock(time, duty, amplitude=0.2):
    # above zero for the share duty of each period, where the cosine exceeds cos(pi duty)
    level = np.cos(np.pi * duty)
    angle = 2 * np.pi * 2 * F_OUT * time
    return amplitude * np.tanh(4 * (np.cos(angle) - level)) / np.tanh(4 * (1 - level))


def noisy(values, amplitude=AMPLITUDE, seed=1):
    # noise only near zero, where it would split a crossing
    rng = np.random.default_rng(seed)
    near = np.exp(-(values / (0.05 * amplitude)) ** 2)
    return values + NOISE * near * rng.standard_normal(values.size)


def judge(i_wave, q_wave, clock_wave=None, start=START, stop=STOP, **options):
    return quadrature.measure(grid(), i_wave, q_wave, start, stop, clock_wave, **options)


# phase

@pytest.mark.parametrize("shape", ["sine", "square"])
@pytest.mark.parametrize("lag", [90.0, 87.0, 95.0])
def test_known_phase(shape, lag):
    time = grid()
    result = judge(output(time, 0, shape=shape), output(time, lag, shape=shape))
    assert result.phase_deg == pytest.approx(lag, abs=0.005)
    assert result.phase_error_deg == pytest.approx(abs(90 - lag), abs=0.005)
    assert result.worst_phase_error_deg == pytest.approx(abs(90 - lag), abs=0.005)
    assert result.f_out_ghz == pytest.approx(F_OUT / 1e9, rel=1e-5)
    assert result.periods == 23
    assert result.duty is None


@pytest.mark.parametrize("lag", [90.0, 87.0])
def test_noise_near_zero_gives_no_extra_crossings(lag):
    # a fine step, so that the noise swaps the sign of neighbouring samples
    time = grid(0.1e-12)
    i_wave = noisy(output(time))
    bare, _ = edges.crossings(time, i_wave, 0.0, 0.0)
    clean, _ = edges.crossings(time, output(time), 0.0, 0.0)
    assert bare.size > clean.size

    result = quadrature.measure(time, i_wave, noisy(output(time, lag), seed=2), START, STOP)
    assert result.periods == 23
    assert result.phase_deg == pytest.approx(lag, abs=0.1)
    assert result.worst_phase_error_deg == pytest.approx(abs(90 - lag), abs=0.5)


def test_worst_period_is_kept():
    time = grid()
    wander = 90 + 4 * np.sin(2 * np.pi * (time - START) / (STOP - START))
    result = judge(output(time), output(time, wander))
    assert result.phase_error_deg < 0.3
    assert result.worst_phase_error_deg == pytest.approx(4, abs=0.06)


def test_q_leading_is_a_large_error():
    time = grid()
    result = judge(output(time), output(time, -90))
    assert result.phase_deg == pytest.approx(270, abs=0.02)
    assert result.phase_error_deg == pytest.approx(180, abs=0.02)


# swing and balance

@pytest.mark.parametrize("shape", ["sine", "square"])
def test_swing_and_imbalance(shape):
    time = grid()
    result = judge(output(time, 0, 0.3, shape), output(time, 90, 0.27, shape))
    assert result.i_swing_mv == pytest.approx(300, rel=1e-3)
    assert result.q_swing_mv == pytest.approx(270, rel=1e-3)
    assert result.swing_mv == result.q_swing_mv
    assert result.imbalance_db == pytest.approx(20 * np.log10(300 / 270), abs=0.005)

    swapped = judge(output(time, 0, 0.27, shape), output(time, 90, 0.3, shape))
    assert swapped.swing_mv == swapped.i_swing_mv
    assert swapped.imbalance_db == pytest.approx(result.imbalance_db, abs=1e-4)


# clock duty

def test_clock_duty_and_its_phase_error():
    time = grid()
    result = judge(output(time), output(time, 180 * 0.52), noisy(clock(time, 0.52), 0.2, seed=3))
    assert result.duty == pytest.approx(0.52, abs=1e-3)
    assert result.phase_error_deg == pytest.approx(1.8 * (result.duty - 0.5) * 100, abs=0.02)


def test_clock_missing_cycles_fails():
    time = grid()
    stuck = clock(time, 0.5)
    stuck[(time > 4e-9) & (time < 4.15e-9)] = 0.2
    with pytest.raises(QuadratureError, match="clock rises 0 times in the period"):
        judge(output(time), output(time, 90), stuck)


# failures

def test_too_few_periods_fails():
    time = grid()
    with pytest.raises(QuadratureError, match="3 I periods, at least 4"):
        judge(output(time), output(time, 90), stop=START + 0.7e-9)
    with pytest.raises(QuadratureError, match="at least 30"):
        judge(output(time), output(time, 90), min_periods=30)


@pytest.mark.parametrize("name", ["I", "Q"])
def test_flat_wave_fails(name):
    time = grid()
    waves = {"I": output(time), "Q": output(time, 90)}
    waves[name] = output(time, 90, amplitude=0.005)
    with pytest.raises(QuadratureError, match=f"{name} swings 5 mV"):
        judge(waves["I"], waves["Q"])


def test_nan_fails():
    time = grid()
    wave = output(time)
    wave[4000] = np.nan
    with pytest.raises(QuadratureError, match="I holds values out of range"):
        judge(wave, output(time, 90))


def test_q_missing_a_crossing_fails():
    time = grid()
    q_wave = output(time, 90)
    q_wave[(time > 4.4e-9) & (time < 4.6e-9)] = -AMPLITUDE
    with pytest.raises(QuadratureError, match="Q rises 22 times across 23 I periods"):
        judge(output(time), q_wave)


def test_q_wandering_across_the_i_edges_fails():
    time = grid()
    wander = 2 * np.sin(2 * np.pi * time / 2e-9)
    with pytest.raises(QuadratureError, match=r"Q rises \d+ times"):
        judge(output(time), output(time, wander))


def test_q_at_the_wrong_rate_fails():
    time = grid()
    with pytest.raises(QuadratureError, match="Q rises 11 times across 23 I periods"):
        judge(output(time), output(time, 90, frequency=F_OUT / 2))
    with pytest.raises(QuadratureError, match="Q rises 2 times in the period"):
        judge(output(time), output(time, 90, frequency=F_OUT * 2))


def test_window_outside_the_record_fails():
    time = grid()
    with pytest.raises(QuadratureError, match="outside the record"):
        judge(output(time), output(time, 90), stop=1e-6)
    with pytest.raises(QuadratureError, match="empty"):
        judge(output(time), output(time, 90), start=STOP, stop=START)


# command line

def write_wrdata(path, time, *waves):
    # i_p i_n q_p q_n clk1_p clk1_n, each beside its own time column as ngspice writes them
    columns = []
    for wave in waves:
        columns += [time, LEVEL + wave / 2, time, LEVEL - wave / 2]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")
    return str(path)


WINDOW = ["--i-cols", "1", "2", "--q-cols", "3", "4", "--from", "3n", "--to", "7n"]


def test_command_line_prints_the_figures(tmp_path, capsys):
    time = grid(2e-12)
    path = write_wrdata(tmp_path / "iq.txt", time, output(time), output(time, 93.6, 0.28),
                        clock(time, 0.52))

    assert quadrature.main([path, *WINDOW, "--clock-cols", "5", "6"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == ["phase_deg", "phase_error_deg", "worst_phase_error_deg", "i_swing_mv",
                             "q_swing_mv", "swing_mv", "imbalance_db", "f_out_ghz", "duty"]
    assert float(figures["phase_deg"]) == pytest.approx(93.6, abs=0.02)
    assert float(figures["phase_error_deg"]) == pytest.approx(3.6, abs=0.02)
    assert float(figures["swing_mv"]) == pytest.approx(280, rel=1e-3)
    assert float(figures["imbalance_db"]) == pytest.approx(20 * np.log10(300 / 280), abs=0.005)
    assert float(figures["f_out_ghz"]) == pytest.approx(F_OUT / 1e9, rel=1e-4)
    assert float(figures["duty"]) == pytest.approx(0.52, abs=1e-3)

    assert quadrature.main([path, *WINDOW]) == 0
    assert "duty" not in capsys.readouterr().out


@pytest.mark.parametrize("arguments, message", [
    (["--from", "3n", "--to", "3.5n"], "periods"),
    (["--from", "zero", "--to", "7n"], "not a time"),
    (["--to", "7n"], "--from"),
    (["--from", "3n", "--to", "7n", "--clock-cols", "9", "10"], "column 9"),
])
def test_command_line_fails_with_one_line(tmp_path, capsys, arguments, message):
    time = grid(2e-12)
    path = write_wrdata(tmp_path / "iq.txt", time, output(time), output(time, 90))
    assert quadrature.main([path, "--i-cols", "1", "2", "--q-cols", "3", "4", *arguments]) == 1
    done = capsys.readouterr()
    assert done.out == ""
    assert len(done.err.splitlines()) == 1
    assert message in done.err


def test_command_line_fails_on_nan(tmp_path, capsys):
    path = tmp_path / "nan.txt"
    path.write_text(" 0.00000000e+00  1.0e+00 \n 1.00000000e-12  nan \n")
    assert quadrature.main([str(path), "--i-cols", "1", "--q-cols", "1",
                            "--from", "0", "--to", "1p"]) == 1
    done = capsys.readouterr()
    assert done.out == ""
    assert "non-numeric" in done.err
