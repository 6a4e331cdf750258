"""Synthetic edge-counter waveforms, written afresh by tests/test_edges.py on every run."""

import os
import pathlib
import sys

import numpy as np

F_IN = 24.125e9
SAMPLES_PER_CYCLE = 8

# in input periods
LEAD = 3
TAIL = 12
DELAY = 0.3
EDGE = 0.15

CMOS_HIGH = 1.2
CML_LEVEL = 2.1
CML_SWING = 0.15
INPUT_LEVEL = 2.5
INPUT_AMPLITUDE = 0.1

SLIP_AT = 22
FIRST_AT = 10
SECOND_AT = 30

# free-running outputs, and a locked one whose edges wander, in input periods
FREE_FAST = 15.7
FREE_SLOW = 16.3
FREE_PERIODS = 40
JITTER = 0.02
JITTER_SEED = 16


def grid(cycles):
    return np.arange(cycles * SAMPLES_PER_CYCLE + 1) / (SAMPLES_PER_CYCLE * F_IN)


def sine(time):
    return np.sin(2 * np.pi * F_IN * time)


def square(time, counts, delay=DELAY, low=0.0, high=CMOS_HIGH, shifts=None):
    """Output that rises after each run of input periods in counts and falls halfway.

    shifts moves each rising edge and the falling edge after it, in input periods.
    """
    counts = np.asarray(counts, dtype=float)
    rises = LEAD + delay + np.concatenate(([0.0], np.cumsum(counts)))
    falls = rises + np.concatenate((counts, [counts[-1]])) / 2
    if shifts is not None:
        rises = rises + shifts
        falls = falls + shifts
    corners = []
    levels = []
    for rise, fall in zip(rises, falls):
        corners += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [low, high, high, low]
    return np.interp(time, np.array(corners) / F_IN, levels, left=low, right=low)


def cycles_for(*count_lists):
    return int(LEAD + max(sum(counts) for counts in count_lists) + TAIL)


def with_one(counts, changes):
    counts = list(counts)
    for index, value in changes.items():
        counts[index] = value
    return counts


def wrdata_text(time, vectors, single_scale=False):
    """Rows as ngspice wrdata prints them, each field '% .8e' and a space."""
    columns = [time]
    for vector in vectors:
        if not single_scale and len(columns) > 1:
            columns.append(time)
        columns.append(vector)
    table = np.column_stack(columns)
    return "".join("".join(f"{value: .8e} " for value in row) + "\n" for row in table)


def write(folder, name, text):
    # replace atomically, so two test runs at once never see half a file
    path = folder / name
    partial = folder / f".{name}.{os.getpid()}"
    partial.write_text(text)
    os.replace(partial, path)
    return path


def cases():
    """File name and contents of every case."""
    files = {}

    # divide by 16, differential input, CMOS and CML outputs
    plain = [16] * 6
    time = grid(cycles_for(plain))
    wave = sine(time)
    div_out = square(time, plain)
    cml = square(time, plain, low=-CML_SWING, high=CML_SWING)
    ratio16 = wrdata_text(time, [
        INPUT_LEVEL + INPUT_AMPLITUDE * wave,
        INPUT_LEVEL - INPUT_AMPLITUDE * wave,
        div_out,
        CMOS_HIGH - div_out,
        CML_LEVEL + cml,
        CML_LEVEL - cml,
    ])
    files["ratio16.txt"] = ratio16

    # other ratios, single-scale layout
    ratios = [[2] * 6, [8] * 6, [16] * 6, [32] * 6]
    time = grid(cycles_for(*ratios))
    vectors = [2 * INPUT_AMPLITUDE * sine(time)] + [square(time, counts) for counts in ratios]
    files["ratios.txt"] = wrdata_text(time, vectors, single_scale=True)

    # one odd period in 40, and two odd periods in both orders
    steady = [16] * 40
    odd = [
        with_one(steady, {SLIP_AT: 17}),
        with_one(steady, {SLIP_AT: 15}),
        with_one(steady, {FIRST_AT: 15, SECOND_AT: 17}),
        with_one(steady, {FIRST_AT: 17, SECOND_AT: 15}),
        with_one(steady, {FIRST_AT: 14, SECOND_AT: 17}),
        with_one(steady, {FIRST_AT: 17, SECOND_AT: 14}),
    ]
    time = grid(cycles_for(*odd))
    vectors = [2 * INPUT_AMPLITUDE * sine(time)] + [square(time, counts) for counts in odd]
    files["slips.txt"] = wrdata_text(time, vectors, single_scale=True)

    # free-running outputs near fin/16, alone and with one period far off
    fast = [FREE_FAST] * FREE_PERIODS
    slow = [FREE_SLOW] * FREE_PERIODS
    free = [
        slow,
        fast,
        with_one(slow, {SLIP_AT: FREE_SLOW - 2}),
        with_one(fast, {SLIP_AT: FREE_FAST + 2}),
    ]
    time = grid(cycles_for(*free))
    vectors = [2 * INPUT_AMPLITUDE * sine(time)] + [square(time, counts) for counts in free]
    files["free.txt"] = wrdata_text(time, vectors, single_scale=True)

    # locked, each edge moved by up to JITTER either way
    steady = [16] * FREE_PERIODS
    shifts = np.random.default_rng(JITTER_SEED).uniform(-JITTER, JITTER, FREE_PERIODS + 1)
    time = grid(cycles_for(steady))
    files["jitter.txt"] = wrdata_text(time, [
        2 * INPUT_AMPLITUDE * sine(time),
        square(time, steady, shifts=shifts),
    ], single_scale=True)

    # broken files, all made from a short divide-by-16 case
    short_case = [16] * 5
    time = grid(cycles_for(short_case))
    wave = sine(time)
    good = wrdata_text(time, [
        INPUT_LEVEL + INPUT_AMPLITUDE * wave,
        INPUT_LEVEL - INPUT_AMPLITUDE * wave,
        square(time, short_case),
    ])
    files["good.txt"] = good
    rows = good.split("\n")[:-1]
    files["truncated.txt"] = "\n".join(rows)[:-9]
    middle = len(rows) // 2
    short = rows[:middle] + [" ".join(rows[middle].split()[:-2]) + " "] + rows[middle + 1:]
    files["short_row.txt"] = "\n".join(short) + "\n"
    fields = rows[middle].split()
    fields[3] = "v(div_out)"
    garbled = rows[:middle] + [" ".join(fields)] + rows[middle + 1:]
    files["garbled.txt"] = "\n".join(garbled) + "\n"
    backwards = rows[:middle] + [rows[middle + 1], rows[middle]] + rows[middle + 2:]
    files["backwards.txt"] = "\n".join(backwards) + "\n"
    files["empty.txt"] = ""

    # output stuck low with a few millivolts of ripple
    stuck = 0.002 * np.sin(2 * np.pi * F_IN / 16 * time)
    files["stuck.txt"] = wrdata_text(time, [
        INPUT_LEVEL + INPUT_AMPLITUDE * wave,
        INPUT_LEVEL - INPUT_AMPLITUDE * wave,
        stuck,
    ])
    return files


def write_all(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return {name: write(folder, name, text) for name, text in cases().items()}


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).parent
    for path in write_all(target).values():
        print(path)
