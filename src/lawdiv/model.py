"""Model against transistors: block runs at six levels, the model's edges at 2 dBm, the chain's edges."""

import concurrent.futures
import math
import os
import threading

from . import chain, iq, model_sim
from . import range as search_range

# down to a level where the core no longer divides, so that the model's sensitivity curve lies
# between measured levels
LEVELS = (-25.0, -20.0, -15.0, -10.0, -4.0, 6.0)
PIN_DBM = 2.0
# the levels that the 2 dBm edges are interpolated between, searched to the finer step
AROUND_PIN = (-4.0, 6.0)
CENTRE = search_range.CENTRE
WORKERS = 6

# transistor points of the sensitivity curve at 24.125 GHz and inside both ends of the model's
# curve, bisected to 1 dB in an 8 dB bracket
EDGE_INSET = 0.5e9
LEVEL_BRACKET = 4.0
LEVEL_STEP = 1.0

# Block edges that the probes found in a model bench run at tt (signoff sim, extracted core with
# the lower pair undegenerated and the multiplexer's one-finger input pair), tried first as
# brackets. Elsewhere the chain's expected edges stand in at every level.
EXPECTED = {
    "tt": {-20.0: (16.738e9, 28.097e9), -15.0: (16.938e9, 33.186e9), -10.0: (16.81e9, 35.599e9),
           -4.0: (16.81e9, 36.422e9), 6.0: (16.915e9, 36.717e9)},
}


def block_circuit(setup, fin, pin_dbm):
    """Bias, core, mux, first divide-by-2 and the duty corrector (off) as in the chain, the idle tester port terminated.

    The tester termination and the wire estimates are the top level's (cells/lawdiv.spice). The
    first divide-by-2's output carries only its wire estimate, not the second stage.
    """
    return f"""{chain.normal_drive(setup, fin, pin_dbm)}
xrtp tclk_p vcm_t 0 rppd w=4u l=0.5u
xrtn tclk_n vcm_t 0 rppd w=4u l=0.5u
xctm vcm_t 0 cap_cmim w=20u l=20u
{chain.core_block(setup, tester="tclk_p tclk_n")}"""


# at most WORKERS ngspice runs at once, over every search of the bench
SLOTS = threading.BoundedSemaphore(WORKERS)


def chain_search(setup, start, name):
    """The range bench's search, in the bench's run slots."""
    return search_range.Search(setup, chain.SETTLE, workers=2, start=start, name=name, slots=SLOTS)


class BlockSearch(search_range.Search):
    """Division by 4 at the first divide-by-2's output, at one level."""

    def __init__(self, setup, pin_dbm, start):
        step = search_range.STEP if pin_dbm in AROUND_PIN else search_range.CORNER_STEP
        super().__init__(setup, chain.SETTLE, workers=2, start=start, step=step,
                         name=f"block_{'m' if pin_dbm < 0 else 'p'}{abs(pin_dbm):g}dbm", slots=SLOTS)
        self.pin_dbm = pin_dbm

    def simulate(self, fin, name):
        stop = self.settle + chain.JUDGED_PERIODS * 16 / fin + 0.2e-9
        analysis = f"""save v(rf_p) v(rf_n) v(clk2_p) v(clk2_n)
tran 0.5p {stop} 0 1p
wrdata {name}.txt v(rf_p) v(rf_n) v(clk2_p) v(clk2_n)"""
        chain.simulate(self.setup, name, block_circuit(self.setup, fin, self.pin_dbm), analysis, start=self.start)
        return self.judge(name, fin, stop, (3, 4), 4)


def block_edges(search, expected):
    """(low, high) in Hz at the search's level, or (0, 0) when the centre does not divide."""
    if not search.divides(CENTRE):
        return 0.0, 0.0
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        lower = pool.submit(search.side, [], -1, expected[0])
        upper = pool.submit(search.side, [], +1, expected[1])
        (low, low_found), (high, high_found) = lower.result(), upper.result()
    if not (low_found and high_found):
        raise chain.SimulationError(f"{search.name}: no failing point within the probes")
    return low, high


def write_parameters(path, corner, found, quadrature_deg=None):
    lines = [f"# Lawdiv model parameters, written by the model bench (src/lawdiv/model.py) from block runs",
             "# of the extracted core with its mux and first divide-by-2, and the quadrature from the chain; do not edit",
             f"corner {corner}"]
    for level in sorted(found):
        low, high = found[level]
        lines.append(f"level {level:g} {low / 1e9:.3f} {high / 1e9:.3f}")
    if quadrature_deg is not None:
        lines.append(f"quadrature {quadrature_deg:.2f}")
    path.write_text("\n".join(lines) + "\n")


def chain_edges(search):
    """(low, high) of the chain at 2 dBm, the range bench's search around its expected edges."""
    if not search.divides(CENTRE):
        raise chain.SimulationError("the chain does not divide at 24.125 GHz and 2 dBm")
    expected = search_range.EXPECTED.get(search.setup["corner"], (None, None))
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        lower = pool.submit(search.side, [], -1, expected[0])
        upper = pool.submit(search.side, [], +1, expected[1])
        (low, low_found), (high, high_found) = lower.result(), upper.result()
    if not (low_found and high_found):
        raise chain.SimulationError("the chain's edge search found no failing point within its probes")
    return low, high


def main():
    chain.niceness = chain.SEARCH_NICENESS
    setup = chain.environment()
    corner = setup["corner"] or "corner"
    fallback = search_range.EXPECTED.get(corner, (None, None))
    expected = {level: EXPECTED.get(corner, {}).get(level, fallback) for level in LEVELS}

    # block runs and the chain's search, side by side
    block_start = chain.nominal_start(setup, "block", block_circuit(setup, CENTRE, PIN_DBM))
    chain_start = chain.nominal_start(setup, "chain", chain.normal_circuit(setup, CENTRE, PIN_DBM))
    searches = {level: BlockSearch(setup, level, block_start) for level in LEVELS}
    search = chain_search(setup, chain_start, "chain")
    with concurrent.futures.ThreadPoolExecutor(len(LEVELS) + 1) as pool:
        jobs = {level: pool.submit(block_edges, searches[level], expected[level]) for level in LEVELS}
        chain_job = pool.submit(chain_edges, search)
        found = {level: job.result() for level, job in jobs.items()}
        chain_low, chain_high = chain_job.result()
    for level in LEVELS:
        tag = f"{'m' if level < 0 else 'p'}{abs(level):g}dbm"
        print(f"block_low_ghz_{tag} = {found[level][0] / 1e9:.3f}")
        print(f"block_high_ghz_{tag} = {found[level][1] / 1e9:.3f}")

    # quadrature, from the chain with iq_en high
    measured, _, _, _ = iq.measure(setup, "chain_iq")
    print(f"chain_iq_phase_deg = {measured.phase_deg:.3f}")

    # model
    params = setup["folder"] / f"model_{corner}.txt"
    write_parameters(params, corner, found, quadrature_deg=measured.phase_deg)
    try:
        model_low, model_high = model_sim.edges(params, PIN_DBM, folder=setup["folder"])
    except model_sim.ModelError as error:
        raise chain.SimulationError(f"model: {error}") from None
    if math.isnan(model_low):
        raise chain.SimulationError("the model does not divide at 24.125 GHz and 2 dBm")

    print(f"model_low_ghz = {model_low / 1e9:.3f}")
    print(f"model_high_ghz = {model_high / 1e9:.3f}")
    print(f"chain_low_ghz = {chain_low / 1e9:.3f}")
    print(f"chain_high_ghz = {chain_high / 1e9:.3f}")
    print(f"chain_runs = {len(search.results)}")
    print(f"block_runs = {sum(len(s.results) for s in searches.values())}")
    print(f"edge_low_err_mhz = {abs(model_low - chain_low) / 1e6:.1f}")
    print(f"edge_high_err_mhz = {abs(model_high - chain_high) / 1e6:.1f}")

    if os.environ.get("LAWDIV_SENSITIVITY") == "1":
        sensitivity(setup, params, chain_start)


def sensitivity_points(curve):
    """Points of the model's curve near its lower end, at 24.125 GHz and near its upper end."""
    defined = [(fin, level) for fin, level in curve if level is not None]
    if not defined:
        raise chain.SimulationError("the model's curve divides nowhere")
    wanted = (defined[0][0] + EDGE_INSET, CENTRE, defined[-1][0] - EDGE_INSET)
    points = []
    for fin in wanted:
        point = min(defined, key=lambda item: abs(item[0] - fin))
        if abs(point[0] - fin) > EDGE_INSET / 2:
            raise chain.SimulationError(f"the model's curve has no point near {fin / 1e9:.3f} GHz")
        points.append(point)
    if len(set(points)) < len(points):
        raise chain.SimulationError("the model's curve is too narrow for three points")
    return points


def least_level(setup, start, fin, model_level):
    """Least dividing level of the chain at fin, bisected in dB inside a bracket around the model's."""
    search = chain_search(setup, start, f"level{fin / 1e6:.0f}")

    def divides(level):
        search.pin_dbm = level
        with search.slots:
            good, words = search.simulate(fin, f"{search.name}_{'m' if level < 0 else 'p'}{abs(level):.2f}dbm")
        print(f"chain {fin / 1e9:.3f} GHz at {level:.2f} dBm: {'divides' if good else 'fails'} ({words})", flush=True)
        return good

    low, high = model_level - LEVEL_BRACKET, model_level + LEVEL_BRACKET
    if not divides(high):
        return None, f"fails at {high:.2f} dBm"
    if divides(low):
        return None, f"divides at {low:.2f} dBm"
    while high - low > LEVEL_STEP * 1.001:
        middle = (low + high) / 2
        if divides(middle):
            high = middle
        else:
            low = middle
    return high, "bisected"


def sensitivity(setup, params, start):
    """The model's least dividing level over the grid, and the chain's at a few of its frequencies."""
    try:
        curve = model_sim.sensitivity(params, folder=setup["folder"])
    except model_sim.ModelError as error:
        raise chain.SimulationError(f"model: {error}") from None
    lines = [f"{fin / 1e9:.3f} {'none' if level is None else f'{level:.1f}'}" for fin, level in curve]
    (setup["folder"] / "sensitivity_model.txt").write_text("\n".join(lines) + "\n")

    points = sensitivity_points(curve)
    with concurrent.futures.ThreadPoolExecutor(len(points)) as pool:
        found = list(pool.map(lambda point: least_level(setup, start, *point), points))
    lines = []
    for (fin, model_level), (level, how) in zip(points, found):
        shown = "none" if level is None else f"{level:.2f}"
        lines.append(f"{fin / 1e9:.3f} {model_level:.1f} {shown} {how}")
        print(f"sensitivity point {fin / 1e9:.3f} GHz: model {model_level:.1f} dBm, chain {shown} dBm ({how})")
    (setup["folder"] / "sensitivity_chain.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    chain.command(main, "model", model_sim.ModelError)
