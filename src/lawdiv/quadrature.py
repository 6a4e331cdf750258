"""I-to-Q phase, swing and balance of the quadrature outputs, measured from ngspice wrdata waveforms.

I and Q come from the master and slave latches of the first divider, which switch on opposite
edges of its clock, so Q lags I by the clock's high time: each percent of clock duty away from
50 moves the phase by 1.8 degrees.
"""

import argparse
import dataclasses
import sys

import numpy as np

from . import edges

QUADRATURE_DEG = 90.0
# peak differential, V
MIN_SWING = 0.02
MIN_PERIODS = 4
# band on each side of zero, as a share of the peak differential swing
HYSTERESIS_SHARE = 0.1


class QuadratureError(edges.EdgeError):
    """A waveform or window that cannot give a quadrature figure."""


@dataclasses.dataclass(frozen=True)
class Quadrature:
    phase_deg: float
    phase_error_deg: float
    worst_phase_error_deg: float
    i_swing_mv: float
    q_swing_mv: float
    swing_mv: float
    imbalance_db: float
    f_out_ghz: float
    periods: int
    duty: float = None

    def lines(self):
        lines = [
            f"phase_deg = {self.phase_deg:.4f}",
            f"phase_error_deg = {self.phase_error_deg:.4f}",
            f"worst_phase_error_deg = {self.worst_phase_error_deg:.4f}",
            f"i_swing_mv = {self.i_swing_mv:.3f}",
            f"q_swing_mv = {self.q_swing_mv:.3f}",
            f"swing_mv = {self.swing_mv:.3f}",
            f"imbalance_db = {self.imbalance_db:.4f}",
            f"f_out_ghz = {self.f_out_ghz:.6f}",
        ]
        if self.duty is not None:
            lines.append(f"duty = {self.duty:.6f}")
        return lines


# waves in the window

def peak_swing(time, wave, start, stop, min_swing, name):
    """Half the peak-to-peak of a differential wave inside [start, stop], in V."""
    inside = wave[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise QuadratureError(f"window {start:g} s to {stop:g} s holds fewer than 2 samples")
    swing = 0.5 * float(np.ptp(inside))
    if swing < min_swing:
        raise QuadratureError(f"{name} swings {swing * 1e3:.3g} mV peak differential in the "
                              f"window, less than {min_swing * 1e3:g} mV")
    return swing


def rising_in_window(time, wave, swing, start, stop, name, min_periods):
    rising, falling = edges.crossings(time, wave, 0.0, HYSTERESIS_SHARE * swing)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size - 1 < min_periods:
        raise QuadratureError(f"window holds {max(rising.size - 1, 0)} {name} periods, "
                              f"at least {min_periods} are needed")
    return rising, falling


def per_period(starts, later, name, count=1):
    """Index into later of its first crossing in each period between starts, which must hold count."""
    first = np.searchsorted(later, starts[:-1], side="left")
    counts = np.searchsorted(later, starts[1:], side="left") - first
    odd = np.flatnonzero(counts != count)
    if odd.size:
        period = odd[0]
        raise QuadratureError(f"{name} {counts[period]} times in the period that starts at "
                              f"{starts[period]:.6g} s, not {count}")
    return first


# quadrature

def measure(time, i_wave, q_wave, start, stop, clock=None, *,
            min_periods=MIN_PERIODS, min_swing=MIN_SWING):
    """Phase of Q behind I, swing and imbalance of both, over [start, stop].

    The waves are differential and judged at zero. Each I period is taken from
    one rising I crossing to the next, and the phase is the delay to the rising
    Q crossing inside it, as a share of that period. A clock, when given, adds
    its mean duty over the window, and must rise twice in each I period.
    """
    time = np.asarray(time, dtype=float)
    waves = {"I": np.asarray(i_wave, dtype=float), "Q": np.asarray(q_wave, dtype=float)}
    if clock is not None:
        waves["clock"] = np.asarray(clock, dtype=float)
    if time.ndim != 1 or any(wave.shape != time.shape for wave in waves.values()):
        raise QuadratureError("time and waves must be 1-D and of equal length")
    if not np.all(np.isfinite(time)):
        raise QuadratureError("time holds values out of range")
    for name, wave in waves.items():
        if not np.all(np.isfinite(wave)):
            raise QuadratureError(f"{name} holds values out of range")
    if time.size < 2 or not np.all(np.diff(time) > 0):
        raise QuadratureError("time does not increase")
    if not start < stop:
        raise QuadratureError(f"window from {start:g} s to {stop:g} s is empty")
    # allow one time step of slack for the rounding of printed times
    if start < time[0] - (time[1] - time[0]) or stop > time[-1] + (time[-1] - time[-2]):
        raise QuadratureError(f"window {start:g} s to {stop:g} s is outside the record "
                              f"{time[0]:g} s to {time[-1]:g} s")
    if min_periods < 1:
        raise QuadratureError("min_periods must be positive")

    swings = {name: peak_swing(time, wave, start, stop, min_swing, name)
              for name, wave in waves.items()}

    # phase per I period
    i_rising, _ = rising_in_window(time, waves["I"], swings["I"], start, stop, "I", min_periods)
    q_rising, _ = edges.crossings(time, waves["Q"], 0.0, HYSTERESIS_SHARE * swings["Q"])
    q_inside = q_rising[(q_rising >= i_rising[0]) & (q_rising < i_rising[-1])]
    periods = i_rising.size - 1
    if q_inside.size < periods:
        raise QuadratureError(f"Q rises {q_inside.size} times across {periods} I periods")
    q_index = per_period(i_rising, q_rising, "Q rises")
    lengths = np.diff(i_rising)
    phases = 360.0 * (q_rising[q_index] - i_rising[:-1]) / lengths
    phase = float(np.mean(phases))

    i_swing = swings["I"]
    q_swing = swings["Q"]
    duty = None
    if clock is not None:
        clock_rising, clock_falling = rising_in_window(
            time, waves["clock"], swings["clock"], start, stop, "clock", min_periods)
        per_period(i_rising, clock_rising, "clock rises", 2)
        fall = per_period(clock_rising, clock_falling, "clock falls")
        high = clock_falling[fall] - clock_rising[:-1]
        duty = float(np.mean(high / np.diff(clock_rising)))

    return Quadrature(
        phase_deg=phase,
        phase_error_deg=abs(QUADRATURE_DEG - phase),
        worst_phase_error_deg=float(np.max(np.abs(QUADRATURE_DEG - phases))),
        i_swing_mv=i_swing * 1e3,
        q_swing_mv=q_swing * 1e3,
        swing_mv=min(i_swing, q_swing) * 1e3,
        imbalance_db=float(abs(20.0 * np.log10(i_swing / q_swing))),
        f_out_ghz=float(periods / (i_rising[-1] - i_rising[0]) / 1e9),
        periods=int(periods),
        duty=duty,
    )


def measure_file(path, i_columns, q_columns, start, stop, clock_columns=None, *,
                 single_scale=False, min_periods=MIN_PERIODS, min_swing=MIN_SWING):
    """measure on a wrdata file, vectors chosen by position from 1."""
    time, vectors = edges.read_wrdata(path, single_scale)
    clock = None if clock_columns is None else edges.pick(vectors, clock_columns)
    return measure(time, edges.pick(vectors, i_columns), edges.pick(vectors, q_columns),
                   start, stop, clock, min_periods=min_periods, min_swing=min_swing)


# command line

class Arguments(argparse.ArgumentParser):
    # a bad argument fails like a bad file, one line and exit status 1, not argparse's usage and 2
    def error(self, message):
        raise QuadratureError(message)


def main(argv=None):
    parser = Arguments(
        prog="python3 -m lawdiv.quadrature", description=__doc__.split("\n")[0],
        epilog="Columns count the vectors of the wrdata command from 1, time columns "
               "left out. Two columns are a differential pair (first minus second), one "
               "column must hold a differential vector already.")
    parser.add_argument("file")
    parser.add_argument("--i-cols", type=int, nargs="+", required=True, metavar="N")
    parser.add_argument("--q-cols", type=int, nargs="+", required=True, metavar="N")
    parser.add_argument("--clock-cols", type=int, nargs="+", metavar="N")
    parser.add_argument("--from", dest="start", type=edges.seconds, required=True, metavar="T")
    parser.add_argument("--to", dest="stop", type=edges.seconds, required=True, metavar="T")
    parser.add_argument("--single-scale", action="store_true",
                        help="file written with wr_singlescale set")
    parser.add_argument("--min-periods", type=int, default=MIN_PERIODS)
    parser.add_argument("--min-swing", type=float, default=MIN_SWING, metavar="V",
                        help="least peak differential swing of each wave")

    try:
        options = parser.parse_args(argv)
        quadrature = measure_file(
            options.file, options.i_cols, options.q_cols, options.start, options.stop,
            options.clock_cols, single_scale=options.single_scale,
            min_periods=options.min_periods, min_swing=options.min_swing)
    except edges.EdgeError as problem:
        print(f"quadrature: {problem}", file=sys.stderr)
        return 1
    print("\n".join(quadrature.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
