"""Icarus runs of the real-number model: locking edges at a level, the sensitivity map and the quadrature outputs."""

import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODEL = ROOT / "rtl" / "model"
BENCH = ROOT / "benches" / "model_edges.sv"
QUADRATURE_BENCH = ROOT / "benches" / "model_quadrature_tb.sv"

# the bench's sensitivity grid, in MHz
SENSITIVITY_MHZ = range(15000, 35001, 100)

EDGE_LINE = re.compile(r"^(model_edge_(?:low|high)_ghz) = (\d+\.\d+|nan)$")
SENSITIVITY_LINE = re.compile(r"^sens (\d+\.\d+) (-?\d+\.\d|none)$")

# windows of the quadrature bench: held from the start, enabled, held again
QUADRATURE_WINDOWS = ("off", "on", "dropped")
QUADRATURE_FIGURES = ("i_edges", "q_edges", "high_samples", "unknown_samples", "i_period_min", "i_period_max",
                      "q_period_min", "q_period_max", "lag_deg_min", "lag_deg_max", "ratio_min", "ratio_max")
QUADRATURE_LINE = re.compile(rf"^({'|'.join(QUADRATURE_WINDOWS)})_(\w+) = (-?\d+(?:\.\d+)?|nan)$")


class ModelError(RuntimeError):
    """A model run that did not compile, failed, or printed something unreadable."""


# Icarus

def model_sources():
    sources = sorted(MODEL.glob("*.sv"))
    if not sources:
        raise ModelError(f"no model sources in {MODEL}")
    return sources


def compile_sources(sources, image):
    """Compile SystemVerilog sources into a vvp image; raise on any error or warning."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise ModelError(f"missing source {source}")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise ModelError(f"iverilog failed on {pathlib.Path(sources[-1]).name}:\n{done.stdout}{done.stderr}")
    return image


def simulate(image, *plusargs):
    """stdout of a vvp run; raise when it exits with an error."""
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"vvp {pathlib.Path(image).name} {' '.join(plusargs)} exited with {done.returncode}:\n"
                         f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def run_bench(params_file, *plusargs, folder=None, bench=BENCH):
    params = pathlib.Path(params_file).resolve()
    if not params.is_file():
        raise ModelError(f"no parameter file {params_file}")
    with tempfile.TemporaryDirectory(prefix="model_") as scratch:
        image = pathlib.Path(folder or scratch) / f"{pathlib.Path(bench).stem}.vvp"
        compile_sources([*model_sources(), bench], image)
        return simulate(image, f"+params={params}", *plusargs)


# output

def gigahertz(word):
    """Hz from a printed GHz figure, rounded to the kHz so that grid points compare exactly."""
    value = float(word)
    return value if math.isnan(value) else round(value * 1e6) * 1e3


def parse_edges(text):
    """(low, high) in Hz from the edge lines; nan for both when the centre does not divide."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("model_edge"):
            continue
        match = EDGE_LINE.match(line.strip())
        if match is None:
            raise ModelError(f"unreadable edge line: {line!r}")
        if match.group(1) in found:
            raise ModelError(f"{match.group(1)} printed twice")
        found[match.group(1)] = gigahertz(match.group(2))
    missing = {"model_edge_low_ghz", "model_edge_high_ghz"} - found.keys()
    if missing:
        raise ModelError(f"no {', '.join(sorted(missing))} in the model output")

    low, high = found["model_edge_low_ghz"], found["model_edge_high_ghz"]
    if math.isnan(low) != math.isnan(high):
        raise ModelError(f"only one edge is nan: {low}, {high}")
    if not math.isnan(low) and not low < high:
        raise ModelError(f"edges out of order: {low}, {high}")
    return low, high


def parse_sensitivity(text):
    """[(f in Hz, least dividing level in dBm or None)] over the whole grid, in order."""
    points = []
    for line in text.splitlines():
        if not line.startswith("sens"):
            continue
        match = SENSITIVITY_LINE.match(line.strip())
        if match is None:
            raise ModelError(f"unreadable sensitivity line: {line!r}")
        level = None if match.group(2) == "none" else float(match.group(2))
        points.append((gigahertz(match.group(1)), level))

    frequencies = [round(f / 1e6) for f, _ in points]
    if frequencies != list(SENSITIVITY_MHZ):
        raise ModelError(f"sensitivity map has {len(points)} points, not the {len(SENSITIVITY_MHZ)} of its grid in order")
    return points


def parse_quadrature(text):
    """{window: {figure: value}} from the quadrature bench; nan where a window had no edges to measure."""
    found = {window: {} for window in QUADRATURE_WINDOWS}
    for line in text.splitlines():
        if not line.startswith(tuple(f"{window}_" for window in QUADRATURE_WINDOWS)):
            continue
        match = QUADRATURE_LINE.match(line.strip())
        if match is None or match.group(2) not in QUADRATURE_FIGURES:
            raise ModelError(f"unreadable quadrature line: {line!r}")
        window, figure = match.group(1), match.group(2)
        if figure in found[window]:
            raise ModelError(f"{window}_{figure} printed twice")
        found[window][figure] = float(match.group(3))

    missing = [f"{window}_{figure}" for window in QUADRATURE_WINDOWS for figure in QUADRATURE_FIGURES
               if figure not in found[window]]
    if missing:
        raise ModelError(f"no {', '.join(missing)} in the quadrature output")
    return found


# calls

def edges(params_file, dbm, folder=None):
    """Locking edges in Hz of the unbroken dividing range around 24.125 GHz at a level."""
    return parse_edges(run_bench(params_file, f"+dbm={dbm}", folder=folder))


def sensitivity(params_file, folder=None):
    """Least dividing level on the 0.1 dB grid at every frequency of the 100 MHz grid."""
    return parse_sensitivity(run_bench(params_file, "+sensitivity", folder=folder))


def quadrature(params_file, fin_ghz=20.0, folder=None):
    """I, Q and div_out figures at fin and 2 dBm, with iq_en low, then high, then low again."""
    return parse_quadrature(run_bench(params_file, f"+fin={fin_ghz}", folder=folder, bench=QUADRATURE_BENCH))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file of one corner")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--dbm", type=float, help="level at which to find the locking edges")
    mode.add_argument("--sensitivity", action="store_true", help="map the least dividing level")
    arguments = parser.parse_args()
    try:
        if arguments.sensitivity:
            for fin, level in sensitivity(arguments.params):
                print(f"sens {fin / 1e9:.3f} {'none' if level is None else f'{level:.1f}'}")
        else:
            low, high = edges(arguments.params, arguments.dbm)
            print(f"model_edge_low_ghz = {low / 1e9:.3f}")
            print(f"model_edge_high_ghz = {high / 1e9:.3f}")
    except ModelError as error:
        print(f"model_sim: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
