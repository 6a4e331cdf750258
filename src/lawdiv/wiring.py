"""Wire and via resistance of the drawn core, which Magic's capacitance-only extraction leaves out.

We simulate the extracted core dividing at the corner with a 0 V source in series with every device
terminal, and take each terminal's mean current once the loop has settled. Those currents go into the
resistor graph that layout/core.py writes beside the GDS, with the kit's high-corner sheet and cut
resistances, and each net is solved by nodal analysis for its drops, its current densities against the
kit's DC limits and, on the Miller loop's nets, the series resistance and the lag it adds.
"""

import argparse
import dataclasses
import json
import math
import os
import pathlib
import re

import numpy as np

from . import chain, edges, netlist, selfheat

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
EXTRACTION_RULES = KIT / "libs.tech/magic/ihp-sg13g2-extract.tech"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
WIRING = pathlib.Path("build/layout/core_wiring.json")

# layer names of the extraction rules and of the wiring graph
METALS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
          "metal5": "Metal5", "metal6": "TopMetal1", "metal7": "TopMetal2"}
VIAS = {"via1": "Via1", "via2": "Via2", "via3": "Via3", "via4": "Via4", "via5": "TopVia1", "via6": "TopVia2"}

# Linear temperature coefficients of the metals' sheet resistance about 27 C, from the SG13G2
# Process Specification (Rev. 1.2, section 2.13, TC1RSMET1 to TC1RSTM2). The same document gives
# none for the vias, so their cut resistance stays at the extraction rules' high corner.
METAL_TC = {"Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6,
            "Metal5": 3500e-6, "TopMetal1": 3700e-6, "TopMetal2": 3800e-6}
TC_REFERENCE = 27.0

# device ports in the kit's order, the bulk or substrate port, and the ports that the graph names
PORTS = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "bn"),
    "cap_cmim": ("plus", "minus"),
}
BULK = {"npn13g2": "bn", "sg13_hv_nmos": "b", "rppd": "bn", "cap_cmim": None}
NAMED = {"npn13g2": ("c", "b", "e"), "sg13_hv_nmos": ("d", "g", "s")}
SWAPPABLE = {"sg13_hv_nmos": ("d", "s"), "rppd": ("1", "2"), "cap_cmim": ("plus", "minus")}

# the core dividing, as benches/core.sp runs it
FIN = 24.125e9
PIN_DBM = 2.0
STOP = 6e-9
WINDOW = (3e-9, 6e-9)
JUDGED = (3e-9, 5.9e-9)

SHARE_TOLERANCE = 1e-3


class WiringError(ValueError):
    """A kit file, netlist, wiring graph or run that does not give a figure."""


# kit values

@dataclasses.dataclass
class Kit:
    sheet: dict  # ohm a square, at the corner's temperature
    cut: dict  # ohm a cut
    limit: dict  # mA/um for a metal, mA a cut for a via
    temp: float

    def resistance(self, layer, length=None, width=None, cuts=None):
        if layer in self.sheet:
            return self.sheet[layer] * length / width
        return self.cut[layer] / cuts


def high_corner_resistances(path=EXTRACTION_RULES):
    """Sheet resistance (ohm/sq) of each metal and resistance (ohm) of one cut of each via, at the high corner."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    start = [k for k, line in enumerate(lines) if "high-end corner resistances" in line.lower()]
    if len(start) != 1:
        raise WiringError(f"{path}: expected one 'High-end corner resistances' section, found {len(start)}")
    sheet, cut = {}, {}
    for number, line in enumerate(lines[start[0] + 1:], start[0] + 2):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            break
        if words[0] == "resist" and len(words) >= 2:
            match = re.fullmatch(r"\(allm(\d)\)/(metal\d)", words[1])
            if match and match.group(2) in METALS:
                sheet[METALS[match.group(2)]] = _milliohms(words, path, number)
        elif words[0] == "contact" and len(words) >= 2 and words[1] in VIAS:
            cut[VIAS[words[1]]] = _milliohms(words, path, number)
    missing = [layer for layer in [*METALS.values(), *VIAS.values()] if layer not in sheet and layer not in cut]
    if missing:
        raise WiringError(f"{path}: the high corner gives no value for {', '.join(missing)}")
    return sheet, cut


def _milliohms(words, path, number):
    if len(words) != 3:
        raise WiringError(f"{path}:{number}: unreadable line {' '.join(words)!r}")
    try:
        value = float(words[2])
    except ValueError:
        raise WiringError(f"{path}:{number}: unreadable value {words[2]!r}") from None
    if not value > 0:
        raise WiringError(f"{path}:{number}: {words[1]} of {value:g} milliohm")
    return value / 1000


def current_limits(path=TECH_LEF):
    """DCCURRENTDENSITY AVERAGE of each metal (mA/um) and via (mA a cut) in a technology LEF."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such file")
    wanted = {*METALS.values(), *VIAS.values()}
    limits = {}
    layer = None
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if layer is None and words[0] == "LAYER" and len(words) == 2:
            layer = words[1]
        elif layer is not None and words[0] == "END" and words[1:] == [layer]:
            layer = None
        elif layer in wanted and words[0] == "DCCURRENTDENSITY":
            if len(words) != 4 or words[1] != "AVERAGE" or words[3] != ";":
                raise WiringError(f"{path}:{number}: unreadable line {line.strip()!r}")
            try:
                limits[layer] = float(words[2])
            except ValueError:
                raise WiringError(f"{path}:{number}: unreadable value {words[2]!r}") from None
            if not limits[layer] > 0:
                raise WiringError(f"{path}:{number}: a limit of {words[2]} on {layer}")
    missing = sorted(wanted - set(limits))
    if missing:
        raise WiringError(f"{path}: no DCCURRENTDENSITY AVERAGE for {', '.join(missing)}")
    return limits


def kit_values(temp, rules=EXTRACTION_RULES, lef=TECH_LEF):
    sheet, cut = high_corner_resistances(rules)
    scaled = {layer: value * (1 + METAL_TC[layer] * (temp - TC_REFERENCE)) for layer, value in sheet.items()}
    return Kit(scaled, cut, current_limits(lef), temp)


# schematic and extracted devices

@dataclasses.dataclass
class Device:
    name: str  # schematic path (xmil.xq3a) or extracted name (x275)
    model: str
    ports: dict  # port: net

    def port_on(self, net):
        """The one port other than the bulk that sits on net."""
        found = [port for port, on in self.ports.items() if on == net and port != BULK[self.model]]
        if len(found) != 1:
            raise WiringError(f"{self.name} has {len(found)} ports on {net}")
        return found[0]


def _leaf(name, nodes, model):
    if model not in PORTS:
        raise WiringError(f"{name}: unknown device model {model}")
    if len(nodes) != len(PORTS[model]):
        raise WiringError(f"{name}: {len(nodes)} nodes for the {len(PORTS[model])} ports of {model}")
    return Device(name, model, dict(zip(PORTS[model], nodes)))


def schematic_devices(path=ROOT / "cells" / "core.spice", cell="core"):
    """{path: Device} of every device in the schematic, with flat net names as the extraction has them (xmil_lo_p)."""
    cells = netlist.read([path], follow_includes=True)
    if cell not in cells:
        raise WiringError(f"{path}: no .subckt {cell}")
    found = {}

    def walk(name, path_prefix, net_prefix, mapping):
        for instance in cells[name].instances:
            nets = [mapping.get(node, net_prefix + node) for node in instance.nodes]
            here = f"{path_prefix}{instance.name}"
            if instance.model in cells:
                child = cells[instance.model]
                if len(child.ports) != len(nets):
                    raise WiringError(f"{here}: {len(nets)} nodes for the {len(child.ports)} ports of {child.name}")
                walk(child.name, here + ".", f"{net_prefix}{instance.name}_", dict(zip(child.ports, nets)))
            else:
                found[here] = _leaf(here, nets, instance.model)

    core = cells[cell]
    walk(cell, "", "", {port: port for port in core.ports})
    return found


def _subcircuit_lines(text, cell):
    lines = netlist.logical_lines(text)
    start = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line + " ", re.I)]
    if len(start) != 1:
        raise WiringError(f"expected one .subckt {cell}, found {len(start)}")
    end = next((k for k in range(start[0], len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise WiringError(f".subckt {cell} has no .ends")
    return lines, start[0], end


def _card(line):
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise WiringError(f"unreadable device line {line!r}")
    return words[0], [node.lower() for node in plain[:-1]], plain[-1].lower(), [word for word in words if "=" in word]


def extracted_devices(text, cell="core"):
    """Devices of the extracted cell, in netlist order."""
    lines, start, end = _subcircuit_lines(text, cell)
    found = []
    for line in lines[start + 1:end]:
        if line[0] in "xX":
            name, nodes, model, _ = _card(line)
            found.append(_leaf(name.lower(), nodes, model))
    if not found:
        raise WiringError(f".subckt {cell} holds no device")
    return found


def net_capacitance(text, cell="core"):
    """{net: farads} of every capacitor with an end on the net, coupling capacitors counted in full on both."""
    lines, start, end = _subcircuit_lines(text, cell)
    total = {}
    for line in lines[start + 1:end]:
        if line[0] not in "cC":
            continue
        words = line.split()
        if len(words) < 4:
            raise WiringError(f"unreadable capacitor line {line!r}")
        farads = netlist.value(words[3], {})
        for net in {words[1].lower(), words[2].lower()}:
            total[net] = total.get(net, 0.0) + farads
    return total


def signature(device):
    """Model and nets, with the ends that the extraction may swap taken as a pair."""
    nets = device.ports
    if device.model in SWAPPABLE:
        first, second = SWAPPABLE[device.model]
        pair = tuple(sorted((nets[first], nets[second])))
        rest = tuple(nets[port] for port in PORTS[device.model] if port not in (first, second))
        return (device.model, pair, *rest)
    return (device.model, *(nets[port] for port in PORTS[device.model]))


def _position(drawn, device, port):
    """Index in drawn's node list of the port that plays device's port."""
    order = PORTS[device.model]
    if device.model in SWAPPABLE and port in SWAPPABLE[device.model]:
        first, second = SWAPPABLE[device.model]
        if device.ports[first] == device.ports[second]:
            raise WiringError(f"{device.name}: both ends on {device.ports[first]}, so its currents cannot be told apart")
        for candidate in (first, second):
            if drawn.ports[candidate] == device.ports[port]:
                return order.index(candidate)
    return order.index(port)


@dataclasses.dataclass
class Currents:
    amps: dict  # (schematic path, port): mean current into the device
    spread: float  # largest relative spread between the extracted devices of one group
    spread_group: str
    groups: int


def match(schematic, drawn):
    """{signature: (schematic devices, extracted devices)}, every group found on both sides."""
    wanted, found = {}, {}
    for device in schematic.values():
        wanted.setdefault(signature(device), []).append(device)
    for device in drawn:
        found.setdefault(signature(device), []).append(device)
    unmatched = [f"schematic {', '.join(device.name for device in wanted[key])} {key}" for key in wanted if key not in found]
    unmatched += [f"extracted {', '.join(device.name for device in found[key])} {key}" for key in found if key not in wanted]
    if unmatched:
        raise WiringError(f"{len(unmatched)} device groups do not match: " + "; ".join(unmatched[:4]))
    return {key: (devices, found[key]) for key, devices in wanted.items()}


def device_currents(schematic, drawn, measured):
    """Mean terminal currents of the schematic's devices from those of the matched extracted devices.

    measured holds (extracted name, port index): amps. Parallel devices with one signature
    take equal shares of their group's total.
    """
    groups = match(schematic, drawn)
    amps = {}
    spread, spread_group = 0.0, "no group holds two extracted devices"
    compared = False
    for devices, group in groups.values():
        for device in devices:
            for port in PORTS[device.model]:
                total = sum(measured[(one.name, _position(one, device, port))] for one in group)
                amps[(device.name, port)] = total / len(devices)
        if len(group) > 1:
            port = max(PORTS[devices[0].model], key=lambda port: abs(amps[(devices[0].name, port)]))
            values = [measured[(one.name, _position(one, devices[0], port))] for one in group]
            mean = abs(sum(values)) / len(values)
            here = (max(values) - min(values)) / mean if mean > 0 else 0.0
            if not compared or here > spread:
                compared = True
                spread = here
                spread_group = f"{', '.join(device.name for device in devices)}, terminal {port} of {len(group)} extracted devices"
    return Currents(amps, spread, spread_group, len(groups))


# current simulation

def sensed_netlist(text, cell="core"):
    """The extracted cell with a 0 V source in series with every device terminal.

    Returns the netlist and, for each source, (extracted device name, port index, source name).
    The source's current is the current into the device.
    """
    lines, start, end = _subcircuit_lines(text, cell)
    body, sources = [], []
    for line in lines[start + 1:end]:
        if line[0] not in "xX":
            body.append(line)
            continue
        name, nodes, model, params = _card(line)
        device = _leaf(name.lower(), nodes, model)
        tag = re.sub(r"\W", "_", device.name)
        inner = []
        for index, net in enumerate(nodes):
            node = f"sense_{tag}_{index}"
            body.append(f"vsense_{tag}_{index} {net} {node} 0")
            sources.append((device.name, index, f"vsense_{tag}_{index}"))
            inner.append(node)
        body.append(" ".join([name, *inner, model, *params]))
    names = [source for _, _, source in sources]
    if len(set(names)) != len(names):
        raise WiringError("two devices share a sense source name")
    title = f"* {cell} with a 0 V source on every device terminal, written by python3 -m lawdiv.wiring"
    text = "\n".join([title] + lines[:start + 1] + body + lines[end:]) + "\n"
    return text, sources


def current_deck(setup, sensed, sources, deck_name):
    """The core dividing with its mux and first divide-by-2, as benches/core.sp, measuring every sense source."""
    branches = " ".join(f"v.xcore.{source}#branch" for _, _, source in sources)
    measures = "\n".join(f"meas tran i{source[1:]} avg v.xcore.{source}#branch from={WINDOW[0]:g} to={WINDOW[1]:g}"
                         for _, _, source in sources)
    cells = "\n".join(f".include {ROOT / 'cells' / name}.spice" for name in ("bias", "mux", "latch", "div2", "dcc"))
    return f"""* wiring: terminal currents of the extracted core dividing
.include {setup['header']}
.include {sensed}
{cells}
.options method=gear reltol=1e-4 rshunt=1e8 itl1=400 itl2=200

{chain.rf_drive(setup, FIN, PIN_DBM)}

{chain.core_block(setup)}

.control
set num_threads=1
{selfheat.passes(deck_name)}
save v(rf_p) v(rf_n) v(mil_p) v(mil_n) {branches}
tran 0.5p {STOP:g} 0 1p
{measures}
wrdata wiring_core.txt v(rf_p) v(rf_n) v(mil_p) v(mil_n)
.endc
.end
"""


def simulate_currents(setup):
    """Mean current into every terminal of every extracted device, from the core dividing at this corner."""
    text = setup["netlist"].read_text()
    sensed, sources = sensed_netlist(text)
    folder = setup["folder"]
    path = folder / "core_sensed.spice"
    path.write_text(sensed)
    log = chain.run(current_deck(setup, path, sources, "wiring_core.sp"), "wiring_core", minutes=30)

    try:
        division = edges.measure_file(folder / "wiring_core.txt", (1, 2), (3, 4), *JUDGED, 2)
    except edges.EdgeError as problem:
        raise WiringError(f"the core does not divide in the current run: {problem}") from None
    if division.ratio != 2:
        raise WiringError(f"the core divides by {division.ratio:g}, not 2, in the current run")

    values = chain.measures(log, [f"i{source[1:]}" for _, _, source in sources])
    measured = {(device, index): values[f"i{source[1:]}"] for device, index, source in sources}
    return measured, division


# wiring graph

@dataclasses.dataclass
class Element:
    kind: str  # wire or via
    layer: str
    a: str
    b: str
    size: float  # width in um, or cuts
    resistance: float
    limit: float

    def place(self):
        size = f"{self.size:g} um wide" if self.kind == "wire" else f"{self.size:g} cut" + "s" * (self.size != 1)
        return f"{self.layer} {self.kind} from {self.a} to {self.b}, {size}"


ROLES = ("driver", "load", "bias")


@dataclasses.dataclass
class Terminal:
    device: str
    port: str  # c b e, d g s, or net
    node: str
    share: float
    role: str = ""  # on a loop net: driver, load or bias


@dataclasses.dataclass
class Net:
    name: str
    loop: bool
    elements: list
    terminals: list
    pins: list

    def nodes(self):
        found = {}
        for element in self.elements:
            found[element.a] = found[element.b] = None
        for terminal in self.terminals:
            found[terminal.node] = None
        for pin in self.pins:
            found[pin] = None
        return list(found)


@dataclasses.dataclass
class Wiring:
    nets: dict
    reference_net: str
    reference_node: str


def _field(record, key, kind, where):
    if not isinstance(record, dict) or key not in record:
        raise WiringError(f"{where}: no {key}")
    value = record[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WiringError(f"{where}: {key} is not a number")
        return float(value)
    if not isinstance(value, kind):
        raise WiringError(f"{where}: {key} is not a {kind.__name__}")
    return value


def read_wiring(path, kit):
    path = pathlib.Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such file; layout/core.py writes it (make layout)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise WiringError(f"{path}: not JSON: {problem}") from None
    nets_data = _field(data, "nets", dict, str(path))
    reference = _field(data, "reference", dict, str(path))
    nets = {}
    for name, record in nets_data.items():
        where = f"{path}: net {name}"
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise WiringError(f"{where}: a net name must be a flat lower-case schematic name")
        elements = []
        for k, wire in enumerate(_field(record, "wires", list, where)):
            here = f"{where}, wire {k}"
            layer = _field(wire, "layer", str, here)
            if layer not in kit.sheet:
                raise WiringError(f"{here}: unknown metal {layer!r}")
            length, width = _field(wire, "length_um", float, here), _field(wire, "width_um", float, here)
            if width <= 0 or length <= 0:
                raise WiringError(f"{here}: {length:g} um long and {width:g} um wide")
            elements.append(Element("wire", layer, *_ends(wire, here), width,
                                    kit.resistance(layer, length=length, width=width), kit.limit[layer]))
        for k, via in enumerate(_field(record, "vias", list, where)):
            here = f"{where}, via {k}"
            layer = _field(via, "layer", str, here)
            if layer not in kit.cut:
                raise WiringError(f"{here}: unknown via layer {layer!r}")
            cuts = _field(via, "cuts", float, here)
            if cuts < 1 or cuts != int(cuts):
                raise WiringError(f"{here}: {cuts:g} cuts")
            elements.append(Element("via", layer, *_ends(via, here), cuts,
                                    kit.resistance(layer, cuts=cuts), kit.limit[layer]))
        loop = record.get("loop", False)
        if not isinstance(loop, bool):
            raise WiringError(f"{where}: loop is not true or false")
        terminals = []
        for k, terminal in enumerate(_field(record, "terminals", list, where)):
            here = f"{where}, terminal {k}"
            share = _field(terminal, "share", float, here)
            if not 0 < share <= 1:
                raise WiringError(f"{here}: share {share:g}")
            role = _field(terminal, "role", str, here) if loop else ""
            if loop and role not in ROLES:
                raise WiringError(f"{here}: role {role!r} is none of {', '.join(ROLES)}")
            terminals.append(Terminal(_field(terminal, "device", str, here).lower(), _field(terminal, "terminal", str, here).lower(),
                                      _field(terminal, "node", str, here), share, role))
        pins = _field(record, "pins", list, where)
        if not all(isinstance(pin, str) for pin in pins):
            raise WiringError(f"{where}: a pin is not a node id")
        nets[name] = Net(name, loop, elements, terminals, pins)
    reference_net = _field(reference, "net", str, f"{path}: reference")
    reference_node = _field(reference, "node", str, f"{path}: reference")
    if reference_net not in nets or reference_node not in nets[reference_net].nodes():
        raise WiringError(f"{path}: reference node {reference_node} is not on net {reference_net}")
    return Wiring(nets, reference_net, reference_node)


def _ends(record, where):
    a, b = _field(record, "a", str, where), _field(record, "b", str, where)
    if a == b:
        raise WiringError(f"{where}: both ends on node {a}")
    return a, b


def injections(wiring, schematic, currents):
    """{net: {node: amps into the wiring}}, after checking that every terminal is a real port on its net.

    Every port of the schematic on a graphed net must be in the graph, with shares adding up to one.
    Bulk and substrate ports reach gnd through the substrate, which the graph does not hold.
    """
    found = {}
    for net in wiring.nets.values():
        shares = {}
        into = found.setdefault(net.name, {})
        for terminal in net.terminals:
            device = schematic.get(terminal.device)
            if device is None:
                raise WiringError(f"net {net.name}: unknown device {terminal.device}")
            if device.model in NAMED:
                if terminal.port not in NAMED[device.model]:
                    raise WiringError(f"net {net.name}: {device.model} {device.name} has no terminal {terminal.port}")
                port = terminal.port
                if device.ports[port] != net.name:
                    raise WiringError(f"net {net.name}: {device.name} terminal {port} is on {device.ports[port]}")
            else:
                if terminal.port != "net":
                    raise WiringError(f"net {net.name}: {device.model} {device.name} takes the terminal 'net', not {terminal.port}")
                try:
                    port = device.port_on(net.name)
                except WiringError:
                    raise WiringError(f"net {net.name}: {device.name} has no port on it") from None
            shares[(device.name, port)] = shares.get((device.name, port), 0.0) + terminal.share
            into[terminal.node] = into.get(terminal.node, 0.0) - currents[(device.name, port)] * terminal.share
        expected = {(device.name, port) for device in schematic.values() for port, on in device.ports.items()
                    if on == net.name and port != BULK[device.model]}
        missing = sorted(expected - set(shares))
        if missing:
            raise WiringError(f"net {net.name}: {len(missing)} ports not in the graph, first {missing[0][0]} {missing[0][1]}")
        uneven = [key for key, total in shares.items() if abs(total - 1) > SHARE_TOLERANCE]
        if uneven:
            raise WiringError(f"net {net.name}: the shares of {uneven[0][0]} {uneven[0][1]} add up to {shares[uneven[0]]:.4g}")
    drawn = {on for device in schematic.values() for port, on in device.ports.items() if port != BULK[device.model]}
    absent = sorted(drawn - set(wiring.nets))
    if absent:
        raise WiringError(f"the graph has no net {', '.join(absent[:4])}")
    return found


# nodal analysis

@dataclasses.dataclass
class Solution:
    net: Net
    voltage: dict  # node: volts, pins at 0
    flows: list  # (element, amps from a to b)
    imbalance: float


def _laplacian(net, nodes):
    index = {node: k for k, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for element in net.elements:
        a, b, g = index[element.a], index[element.b], 1 / element.resistance
        matrix[a, a] += g
        matrix[b, b] += g
        matrix[a, b] -= g
        matrix[b, a] -= g
    return matrix, index


def _reach(net, nodes, start):
    neighbours = {node: [] for node in nodes}
    for element in net.elements:
        neighbours[element.a].append(element.b)
        neighbours[element.b].append(element.a)
    seen, todo = set(start), list(start)
    while todo:
        for other in neighbours[todo.pop()]:
            if other not in seen:
                seen.add(other)
                todo.append(other)
    return seen


def connected(net, held=None):
    """Fail unless every node of the net reaches a pin, or on a net without pins, every other node."""
    nodes = net.nodes()
    held = held or list(dict.fromkeys(net.pins)) or nodes[:1]
    reached = _reach(net, nodes, held)
    floating = [node for node in nodes if node not in reached]
    if floating:
        what = "a pin" if net.pins else "the rest of the net"
        raise WiringError(f"net {net.name}: node {floating[0]} is not connected to {what}")


def solve(net, into):
    """Node voltages with the pins held at 0 V and the given currents flowing into the wiring.

    A net without pins is held at its node of largest injection, and takes there whatever the
    measured currents leave over.
    """
    nodes = net.nodes()
    held = list(dict.fromkeys(net.pins))
    if not held:
        held = [max(sorted(into), key=lambda node: abs(into[node]))] if into else nodes[:1]
    connected(net, held)
    matrix, index = _laplacian(net, nodes)
    free = [index[node] for node in nodes if node not in held]
    currents = np.zeros(len(nodes))
    for node, amps in into.items():
        currents[index[node]] += amps
    volts = np.zeros(len(nodes))
    if free:
        volts[free] = np.linalg.solve(matrix[np.ix_(free, free)], currents[free])
    voltage = dict(zip(nodes, volts))
    flows = [(element, (voltage[element.a] - voltage[element.b]) / element.resistance) for element in net.elements]
    imbalance = float(sum(into.values())) if not net.pins else 0.0
    return Solution(net, voltage, flows, imbalance)


def series_resistance(net):
    """Resistance from a loop net's drivers to its farthest load, and that load.

    The drivers are joined, as they act in parallel, and so are the nodes of one device's
    terminal (a sink's drain strips). Each load terminal and each pin is a load; bias
    terminals, which feed the net through kilohms, are left out.
    """
    nodes = net.nodes()
    if len(_reach(net, nodes, nodes[:1])) != len(nodes):
        raise WiringError(f"net {net.name}: not connected")
    group = {node: node for node in nodes}

    def join(members):
        head = group[members[0]]
        for member in members[1:]:
            old = group[member]
            for node, owner in group.items():
                if owner == old:
                    group[node] = head

    terminals = {}
    for terminal in net.terminals:
        terminals.setdefault((terminal.role, terminal.device, terminal.port), []).append(terminal.node)
    drivers = [node for (role, _, _), found in terminals.items() if role == "driver" for node in found]
    if not drivers:
        raise WiringError(f"loop net {net.name}: no terminal drives it")
    for (role, device, port), found in terminals.items():
        if role == "load":
            join(found)
    join(drivers)
    loads = {f"{device} {port}": found[0] for (role, device, port), found in terminals.items() if role == "load"}
    loads.update({f"pin at {pin}": pin for pin in net.pins})
    loads = {name: node for name, node in loads.items() if group[node] != group[drivers[0]]}
    if not loads:
        raise WiringError(f"loop net {net.name}: no load apart from its drivers")

    merged = list(dict.fromkeys(group.values()))
    index = {node: k for k, node in enumerate(merged)}
    matrix = np.zeros((len(merged), len(merged)))
    for element in net.elements:
        a, b = index[group[element.a]], index[group[element.b]]
        if a != b:
            g = 1 / element.resistance
            matrix[a, a] += g
            matrix[b, b] += g
            matrix[a, b] -= g
            matrix[b, a] -= g
    # with the drivers held at 0 V, a load's own entry of the inverse is its resistance to them
    source = index[group[drivers[0]]]
    keep = [k for k in range(len(merged)) if k != source]
    impedance = np.linalg.inv(matrix[np.ix_(keep, keep)])
    position = {k: i for i, k in enumerate(keep)}
    ohms = {}
    for name, node in loads.items():
        spot = position[index[group[node]]]
        ohms[name] = float(impedance[spot, spot])
    worst = max(sorted(ohms), key=lambda name: ohms[name])
    return ohms[worst], worst


def two_point(net, a, b):
    """Resistance of the net's wiring between nodes a and b, with every path in parallel."""
    nodes = net.nodes()
    for node in (a, b):
        if node not in nodes:
            raise WiringError(f"net {net.name}: no node {node}")
    connected(net, [a])
    matrix, index = _laplacian(net, nodes)
    keep = [index[node] for node in nodes if node != a]
    impedance = np.linalg.inv(matrix[np.ix_(keep, keep)])
    spot = keep.index(index[b])
    return float(impedance[spot, spot])


def terminal_node(net, device):
    """The node where the named device meets the net, which must be exactly one."""
    found = list(dict.fromkeys(terminal.node for terminal in net.terminals if terminal.device == device))
    if len(found) != 1:
        raise WiringError(f"net {net.name}: {len(found)} terminals of {device}, expected one")
    return found[0]


# The input's 100 ohm termination: each input pin through its rf net to its 51 ohm resistor,
# and the two resistors' common point on vcm_in.
TERMINATION = (("rf_p", "xin.xrtp"), ("rf_n", "xin.xrtn"))


def termination(wiring):
    """Wiring resistance in series with the input's differential termination, and its parts."""
    parts = {}
    for name, device in TERMINATION:
        net = wiring.nets.get(name)
        if net is None or len(net.pins) != 1:
            raise WiringError(f"the graph has no net {name} with one pin")
        parts[name] = two_point(net, net.pins[0], terminal_node(net, device))
    common = wiring.nets.get("vcm_in")
    if common is None:
        raise WiringError("the graph has no net vcm_in")
    parts["vcm_in"] = two_point(common, *(terminal_node(common, device) for _, device in TERMINATION))
    return sum(parts.values()), parts


# figures

@dataclasses.dataclass
class Figures:
    lines: list  # printed, in order: notes and name = number
    values: dict


def worst_drop(solution):
    """Largest |V| at a terminal node (pins at 0 V), and where."""
    worst = (0.0, "")
    for terminal in solution.net.terminals:
        volts = abs(solution.voltage[terminal.node])
        if volts >= worst[0]:
            worst = (volts, f"{terminal.device} {terminal.port} at node {terminal.node}")
    return worst


def sink_reference(solutions, wiring, schematic):
    gnd = solutions[wiring.reference_net]
    reference = gnd.voltage[wiring.reference_node]
    sources = [terminal for terminal in gnd.net.terminals
               if schematic[terminal.device].model == "sg13_hv_nmos" and terminal.port == "s"]
    if not sources:
        raise WiringError(f"net {wiring.reference_net}: no sg13_hv_nmos source is on it")
    worst = max(sources, key=lambda terminal: abs(gnd.voltage[terminal.node] - reference))
    return abs(gnd.voltage[worst.node] - reference), f"{worst.device} s at node {worst.node}"


def densities(solutions):
    """{kind: (ratio to the limit, element, net, amps)} of the worst wire and the worst via array."""
    worst = {}
    for solution in solutions.values():
        for element, amps in solution.flows:
            ratio = abs(amps) * 1e3 / element.size / element.limit
            if element.kind not in worst or ratio > worst[element.kind][0]:
                worst[element.kind] = (ratio, element, solution.net.name, abs(amps))
    return worst


def figures(wiring, schematic, currents, capacitance, kit):
    into = injections(wiring, schematic, currents)
    solutions = {name: solve(net, into[name]) for name, net in wiring.nets.items()}
    for name in ("vcc", "gnd"):
        if name not in solutions or not wiring.nets[name].pins:
            raise WiringError(f"the graph has no pinned net {name}")
    lines, values = [], {}

    def figure(name, value, digits):
        values[name] = value
        lines.append(f"{name} = {value:.{digits}f}")

    vcc_drop, vcc_at = worst_drop(solutions["vcc"])
    gnd_drop, gnd_at = worst_drop(solutions["gnd"])
    sink, sink_at = sink_reference(solutions, wiring, schematic)
    lines.append(f"vcc_drop_mv, solved network: worst drop from the vcc pins, at {vcc_at}")
    figure("vcc_drop_mv", vcc_drop * 1e3, 4)
    lines.append(f"gnd_drop_mv, solved network: worst rise above the gnd pins, at {gnd_at}")
    figure("gnd_drop_mv", gnd_drop * 1e3, 4)
    lines.append(f"sink_ref_mv, solved network: worst sink source against the ground sense node {wiring.reference_node}, at {sink_at}")
    figure("sink_ref_mv", sink * 1e3, 4)

    worst = densities(solutions)
    for kind, unit in (("wire", "mA/um"), ("via", "mA a cut")):
        if kind not in worst:
            raise WiringError(f"the graph has no {kind}")
        ratio, element, net, amps = worst[kind]
        per = amps * 1e3 / element.size
        lines.append(f"{kind}_ratio, solved network: worst on net {net}, {element.place()}, "
                     f"{amps * 1e3:.4g} mA, {per:.4g} {unit} against {element.limit:g}")
        figure(f"{kind}_ratio", ratio, 4)

    loops = [net for net in wiring.nets.values() if net.loop]
    if not loops:
        raise WiringError("the graph marks no Miller loop net")
    worst_tau, worst_r = 0.0, 0.0
    for net in sorted(loops, key=lambda net: net.name):
        if capacitance.get(net.name, 0.0) <= 0:
            raise WiringError(f"loop net {net.name} has no capacitance in the extracted netlist")
        ohms, load = series_resistance(net)
        tau = ohms * capacitance[net.name] * 1e12
        lines.append(f"r_{net.name}_ohm, solved network: from its drivers, joined, to its farthest load, {load}; "
                     f"tau_{net.name}_ps, upper bound: that resistance times all {capacitance[net.name] * 1e15:.2f} fF of the net")
        figure(f"r_{net.name}_ohm", ohms, 4)
        figure(f"tau_{net.name}_ps", tau, 5)
        worst_tau, worst_r = max(worst_tau, tau), max(worst_r, ohms)
    figure("loop_tau_ps", worst_tau, 5)
    figure("loop_r_ohm", worst_r, 4)

    imbalance = max((solution for solution in solutions.values() if not solution.net.pins),
                    key=lambda solution: abs(solution.imbalance), default=None)
    if imbalance is not None:
        lines.insert(0, f"largest current left over on a net without pins: {abs(imbalance.imbalance) * 1e6:.3g} uA on {imbalance.net.name}")
    return Figures(lines, values)


def kit_lines(kit):
    metals = ", ".join(f"{layer} {kit.sheet[layer] * 1e3:.1f}" for layer in METALS.values())
    vias = ", ".join(f"{layer} {kit.cut[layer]:g}" for layer in VIAS.values())
    limits = ", ".join(f"{layer} {kit.limit[layer]:g}" for layer in [*METALS.values(), *VIAS.values()])
    low, high = min(METAL_TC.values()) * 1e6, max(METAL_TC.values()) * 1e6
    return [
        f"metal sheet resistance at {kit.temp:g} C (mohm/sq): {metals}",
        f"  the extraction rules' high corner, scaled from {TC_REFERENCE:g} C by the process specification's "
        f"temperature coefficients ({low:.0f} to {high:.0f} ppm/K)",
        f"via resistance (ohm a cut): {vias}, the high corner without a temperature coefficient, which the kit does not give",
        f"DC current limits (mA/um, mA a cut): {limits}, the kit's averages for 11 years at 105 C",
    ]


LEFT_OUT = [
    "left out: metal inside the kit's PCells (a terminal node sits where the drawn wiring meets the device)",
    "left out: the substrate taps' path, and the bulk and substrate currents that take it",
    "left out: AC current densities (RMS and peak); every current is the mean over 3 to 6 ns",
    "left out: the via resistance's temperature coefficient, and the current limits' derating above 105 C",
    "left out: device capacitance (HBT junctions, MIM plates) in tau, which uses the extracted wiring capacitance alone",
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lawdiv.wiring", description=__doc__)
    parser.add_argument("--wiring", default=str(WIRING), help="resistor graph that layout/core.py writes")
    options = parser.parse_args(argv)
    setup = chain.environment()
    kit = kit_values(setup["temp"])
    text = setup["netlist"].read_text()
    capacitance = net_capacitance(text)
    schematic = schematic_devices()
    drawn = extracted_devices(text)
    wiring = read_wiring(options.wiring, kit)

    # everything that can fail without the currents fails before the run
    match(schematic, drawn)
    injections(wiring, schematic, {(device.name, port): 0.0 for device in schematic.values() for port in device.ports})
    for net in wiring.nets.values():
        connected(net)

    measured, division = simulate_currents(setup)
    currents = device_currents(schematic, drawn, measured)
    kcl = max(drawn, key=lambda device: abs(sum(measured[(device.name, k)] for k in range(len(device.ports)))))
    kcl_amps = sum(measured[(kcl.name, k)] for k in range(len(kcl.ports)))

    print("\n".join(kit_lines(kit)))
    print(f"currents: means over {WINDOW[0] * 1e9:g} to {WINDOW[1] * 1e9:g} ns of the extracted core dividing by 2 "
          f"({division.periods} periods, {division.ratio_mean:.4f} input periods each)")
    print(f"  {len(drawn)} extracted devices in {currents.groups} groups matched to the schematic; "
          f"largest spread inside a group {currents.spread * 100:.2f} % ({currents.spread_group})")
    print(f"  largest sum of one device's terminal currents {abs(kcl_amps) * 1e6:.3g} uA ({kcl.name})")
    result = figures(wiring, schematic, currents.amps, capacitance, kit)
    print("\n".join(result.lines))
    ohms, parts = termination(wiring)
    print("termination_wiring_ohm, solved network: in series with the two 51 ohm input terminations, "
          + ", ".join(f"{name} {value:.2f}" for name, value in parts.items()))
    print(f"termination_wiring_ohm = {ohms:.3f}")
    print("\n".join(LEFT_OUT))


if __name__ == "__main__":
    chain.command(main, "wiring", WiringError, netlist.NetlistError)
