"""Peak collector-emitter voltage of every npn13G2 in the chain, in normal mode at 2 dBm and in test mode."""

import numpy as np

from . import chain, netlist

NORMAL_STOP = 5e-9
# the third stage clocks at 50 MHz, so from 5 ns on each of its clock devices is off once for a
# whole 10 ns half period, which is where an off device's emitter floats highest
TEST_STOP = 30e-9
MILLER = ("xchip.mil_p", "xchip.mil_n")


def hbts(setup):
    cells = netlist.read([setup["netlist"], chain.ROOT / "cells" / "lawdiv.spice"])
    # the chain's decks name each top-level node after its pin, with gnd as 0
    mapping = {port: "0" if port == "gnd" else port for port in cells["lawdiv"].ports}
    found = netlist.devices(cells, "lawdiv", "xchip", "npn13g2", mapping)
    if not found:
        raise chain.SimulationError("no npn13G2 found in the netlist")
    return [(path, nodes[0], nodes[2]) for path, nodes in found]


def peak(wave, devices, nodes, skip):
    data = np.loadtxt(wave)
    if data.ndim != 2 or data.shape[1] != 2 * len(nodes):
        raise chain.SimulationError(f"{wave}: {data.shape} is not the {len(nodes)} saved nodes")
    time = data[:, 0]
    column = {node: data[:, 2 * k + 1] for k, node in enumerate(nodes)}
    keep = time >= skip
    worst = ("", -np.inf)
    for path, collector, emitter in devices:
        high = column.get(collector, 0.0 * time) if collector != "0" else 0.0 * time
        low = column.get(emitter, 0.0 * time) if emitter != "0" else 0.0 * time
        value = float(np.max((high - low)[keep]))
        if value > worst[1]:
            worst = (path, value)
    return worst


def miller_swing(wave, nodes, skip):
    """Peak-to-peak differential Miller output after skip, which tells a dividing loop from an idle one."""
    data = np.loadtxt(wave)
    column = {node: data[:, 2 * k + 1] for k, node in enumerate(nodes)}
    missing = [node for node in MILLER if node not in column]
    if missing:
        raise chain.SimulationError(f"{wave}: {', '.join(missing)} not saved")
    keep = data[:, 0] >= skip
    difference = (column[MILLER[0]] - column[MILLER[1]])[keep]
    return float(difference.max() - difference.min())


def main():
    setup = chain.environment()
    devices = hbts(setup)
    nodes = sorted({node for _, collector, emitter in devices for node in (collector, emitter) if node != "0"})
    saves = [f"v({node})" for node in nodes]

    chain.simulate(setup, "vce_normal", chain.normal_circuit(setup, 24.125e9, 2),
                   f"save {' '.join(saves)}\ntran 0.5p {NORMAL_STOP} 0 1p\nwrdata vce_normal.txt {' '.join(saves)}")
    normal = peak(setup["folder"] / "vce_normal.txt", devices, nodes, 1e-9)
    swing = miller_swing(setup["folder"] / "vce_normal.txt", nodes, 3e-9)
    chain.simulate(setup, "vce_test", chain.test_circuit(setup),
                   f"save {' '.join(saves)}\ntran 2p {TEST_STOP} 0 2p\nwrdata vce_test.txt {' '.join(saves)}")
    test = peak(setup["folder"] / "vce_test.txt", devices, nodes, 5e-9)

    print(f"hbt_count = {len(devices)}")
    print(f"vce_normal_v = {normal[1]:.4f}")
    print(f"vce_test_v = {test[1]:.4f}")
    print(f"vce_max_v = {max(normal[1], test[1]):.4f}")
    print(f"normal_miller_pp_mv = {swing * 1000:.1f}")
    print(f"worst device in normal mode: {normal[0]}; in test mode: {test[0]}")


if __name__ == "__main__":
    chain.command(main, "vce", netlist.NetlistError)
