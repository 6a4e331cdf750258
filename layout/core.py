"""Layout of the Lawdiv core into build/layout/core.gds, with its wiring graph beside it."""

import json
import math
import os
import pathlib
import subprocess
import sys
import tempfile

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
KIT_GDS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# device sizes (um), as in cells/inbuf.spice and cells/miller.spice: rppd (w, l),
# sg13_hv_nmos (w, ng), cap_cmim side. The kit's rppd is at least 0.5 um long (Rppd.e),
# so the schematic's 0.49 um resistors are drawn at 0.5 um.
INBUF_TERM = (8.0, 1.27)
INBUF_LOAD = (6.0, 3.2)
INBUF_CM_CAP = 20.0
INBUF_TAIL = (300.0, 60)
INBUF_SINK = (150.0, 30)

MILLER_COUPLING_CAP = 11.5
MILLER_LB_RES = (1.0, 7.5)
MILLER_TAIL = (200.0, 40)
MILLER_LOAD = (6.0, 5.56)
MILLER_FC_RES = (2.0, 1.25)
MILLER_FIRST_SINK = (100.0, 20)
MILLER_DELAY_RES = (2.0, 1.25)
MILLER_DCOL_RES = (4.0, 0.5)
MILLER_DCOL_CAP = 20.0
MILLER_SECOND_SINK = (100.0, 20)
MILLER_FEEDBACK_CAP = 14.0
MILLER_QB_RES = (1.0, 19.2)

MOS_L = 0.5

# layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
THICKOX = (44, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
PINS = {METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), TOPMETAL1: (126, 2)}
TEXTS = {METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), TOPMETAL1: (126, 25)}

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]
NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5",
         TOPMETAL1: "TopMetal1", TOPMETAL2: "TopMetal2", VIA1: "Via1", VIA2: "Via2", VIA3: "Via3", VIA4: "Via4",
         TOPVIA1: "TopVia1", TOPVIA2: "TopVia2"}

# cut arrays: size, space, the wider space that V1.b1 asks of arrays over 3 by 3, enclosure
CUT = 0.19
CUT_SPACE = 0.22
CUT_SPACE_ARRAY = 0.29
CUT_ENCLOSURE = 0.06
TOP_CUT = 0.42
TOP_CUT_SPACE = 0.42
TOP_CUT_ENCLOSURE = 0.42  # TopMetal1 over TopVia1; Metal5 needs only 0.1
TOP_WIDTH = 1.64
TOP2_CUT = 0.9
TOP2_CUT_SPACE = 1.06
TOP2_CUT_ENCLOSURE = 0.5

WIRE = 0.4
PAD = 0.4
VIA = 0.19
GAP = 0.5
NPN_PITCH = 7.5
SPACING_CHECK = 0.3

# Track widths (um) from each net's DC current at fast_hot, which runs 1.44 times typical,
# against 2 mA/um on Metal2 to Metal4, by channel. The Miller outputs carry 1.44 mA from their
# load only as far as the first collector, and stay narrow for their capacitance.
TRACK = {"ch1": {"vbn": 0.4, "i_tail": 2.0, "m_tail": 1.6, "buf_p": 1.6, "buf_n": 1.6, "em_n": 1.4, "em_p": 1.4,
                 "fb_p": 1.0, "fb_n": 1.0, "fd_p": 1.0, "fd_n": 1.0},
         "ch2": {"out_p": 0.6, "out_n": 0.6, "rf_p": 0.6, "rf_n": 0.8, "lb_p": 0.8, "lb_n": 0.8,
                 "i_col_p": 1.6, "i_col_n": 1.6, "lo_p": 1.6, "lo_n": 1.6, "vcm_in": 1.6,
                 "fd_p": 2.0, "fd_n": 2.0, "buf_p": 0.8, "buf_n": 0.8, "fb_p": 1.0, "fb_n": 1.0,
                 "dl_p": 0.8, "dl_n": 0.8, "dtop": 1.6, "dcol": 1.6, "gnd": 0.8},
         "ch3": {}}
LOOP = {"out_p", "out_n", "fb_p", "fb_n", "dl_p", "dl_n", "fd_p", "fd_n", "lo_p", "lo_n", "lb_p", "lb_n",
        "em_p", "em_n", "m_tail"}
# The input nets carry 24 GHz to the input pair's bases and through the 51 ohm terminations,
# whose common point is vcm_in, so their wiring adds to the 100 ohm termination. They take
# their slots' full width and land on arrays as the loop nets do.
INPUT = {"rf_p", "rf_n", "vcm_in"}
# a collector or base drop is at most 0.9 um wide, and 0.7 um where it passes the emitter plate
SIDE_DROP = 0.9
PLATE_DROP = 0.7
# the lower pair's emitters drop to the tail's track past their own base pads
TAIL_DROP = 1.0
LANDING = 1.2
# landing pads (across, along the track) of the loop nets where their drops meet a track
LANDED = dict.fromkeys(("out_p", "out_n", "fb_p", "fb_n", "dl_p", "dl_n", "lb_p", "lb_n", "em_p", "em_n",
                        "rf_p", "rf_n", "vcm_in"),
                       (LANDING, LANDING)) | dict.fromkeys(("lo_p", "lo_n"), (1.2, 1.6)) | \
    dict.fromkeys(("fd_p", "fd_n"), (1.2, 2.0))

top = gdstk.Cell("core")
shapes = []  # (layer, owner, x0, y0, x1, y1) of every drawn wire, for the spacing check
vias = []  # (layer, owner, x, y)


def rect(layer, x0, y0, x1, y1, net=None):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    if net is not None:
        shapes.append((layer, net, x0, y0, x1, y1))


def square(layer, x, y, size, net=None):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


# wiring graph, for the wiring bench: nets of wires and via arrays between nodes
graph = {}


def flat_net(net):
    """Net name as the extracted netlist gives it."""
    if net in ("vcc", "gnd", "vbn", "vqb", "vlb", "vcm_in", "rf_p", "rf_n", "out_p", "out_n", "buf_p", "buf_n"):
        return net
    if net.startswith("i_"):
        return "xin_" + net[2:]
    if net.startswith("m_"):
        return "xmil_" + net[2:]
    return "xmil_" + net


def device_path(name):
    return ("xmil." if name.startswith("m_") else "xin.") + "x" + name[2:]


def net_graph(net):
    return graph.setdefault(net, {"wires": [], "vias": [], "terminals": [], "pins": []})


def node(layer, x, y):
    return f"{NAMES[layer]}:{x:.3f}:{y:.3f}"


def record_wire(net, layer, a, b, length, width):
    if length > 1e-6:
        net_graph(net)["wires"].append({"layer": NAMES[layer], "a": a, "b": b,
                                        "length_um": round(length, 4), "width_um": round(width, 4)})


# Where the signal enters each Miller loop net, for its series resistance: drivers in parallel,
# the loads beyond them. The bias resistors feed a loop net through some kilohms and are left out.
DRIVERS = {"out": {("q3", "c"), ("q4", "c"), ("q5", "c"), ("q6", "c"), ("rl", "minus")},
           "lo": {("cf", "top")}, "lb": {("ci", "bottom")}, "fb": {("qf", "e")}, "dl": {("rd", "plus")},
           "fd": {("qg", "e")}, "em": {("q1", "c"), ("q2", "c")}, "tail": {("q1", "e"), ("q2", "e")}}


def role(net, device, kind):
    """driver, load or bias, for a terminal of a loop net."""
    if device in BIAS_RESISTORS:
        return "bias"
    stem = net.removeprefix("m_").split("_")[0]
    return "driver" if (device[2:4], kind) in DRIVERS.get(stem, ()) else "load"


def terminal(net, device, kind, at, share=1.0, side=None):
    entry = {"device": device_path(device), "terminal": kind, "node": at, "share": share}
    if net in LOOP:
        entry["role"] = role(net, device, side or kind)
    net_graph(net)["terminals"].append(entry)


def run(net, layer, cross, points, width, vertical, extend=True):
    """Straight wire through points on one line, drawn as one rectangle, recorded piece by piece."""
    along = sorted({(node(layer, cross, p) if vertical else node(layer, p, cross)): p for p in points}.items(),
                   key=lambda item: item[1])
    low, high = along[0][1], along[-1][1]
    cap = width / 2 if extend else 0.0
    if vertical:
        rect(layer, cross - width / 2, low - cap, cross + width / 2, high + cap, net)
    else:
        rect(layer, low - cap, cross - width / 2, high + cap, cross + width / 2, net)
    for (a, pa), (b, pb) in zip(along, along[1:]):
        record_wire(net, layer, a, b, pb - pa, width)


def hrun(net, layer, y, xs, width, extend=True):
    run(net, layer, y, xs, width, False, extend)


def vrun(net, layer, x, ys, width, extend=True):
    run(net, layer, x, ys, width, True, extend)


def cut_count(extent, size, space, enclosure):
    return max(0, int((extent - 2 * enclosure + space + 1e-9) // (size + space)))


def cut_array(via, x, y, width, height, net, enclosure=CUT_ENCLOSURE):
    """Cuts of one via layer filling width x height about (x, y); returns the count."""
    if via == TOPVIA2:
        nx = cut_count(width, TOP2_CUT, TOP2_CUT_SPACE, TOP2_CUT_ENCLOSURE)
        ny = cut_count(height, TOP2_CUT, TOP2_CUT_SPACE, TOP2_CUT_ENCLOSURE)
        size, pitch_x, pitch_y = TOP2_CUT, TOP2_CUT + TOP2_CUT_SPACE, TOP2_CUT + TOP2_CUT_SPACE
    elif via == TOPVIA1:
        nx = cut_count(width, TOP_CUT, TOP_CUT_SPACE, TOP_CUT_ENCLOSURE)
        ny = cut_count(height, TOP_CUT, TOP_CUT_SPACE, TOP_CUT_ENCLOSURE)
        size, pitch_x, pitch_y = TOP_CUT, TOP_CUT + TOP_CUT_SPACE, TOP_CUT + TOP_CUT_SPACE
    else:
        nx = cut_count(width, CUT, CUT_SPACE, enclosure)
        ny = cut_count(height, CUT, CUT_SPACE, enclosure)
        if nx > 3 and ny > 3:
            nx = cut_count(width, CUT, CUT_SPACE_ARRAY, enclosure)
            pitch_x = CUT + CUT_SPACE_ARRAY
        else:
            pitch_x = CUT + CUT_SPACE
        size, pitch_y = CUT, CUT + CUT_SPACE
    if nx < 1 or ny < 1:
        raise SystemExit(f"core.py: no {NAMES[via]} cut fits {width:.2f} x {height:.2f} um at ({x:.2f}, {y:.2f})")
    for i in range(nx):
        for j in range(ny):
            cx = x + (i - (nx - 1) / 2) * pitch_x
            cy = y + (j - (ny - 1) / 2) * pitch_y
            square(via, cx, cy, size)
            vias.append((via, net, cx, cy))
    return nx * ny


def via_array(net, x, y, low, high, width, height, record=True):
    """Via arrays and metal pads from metal index low to high (1 = Metal1, 6 = TopMetal1) about (x, y)."""
    for level in range(low, high):
        below, above = METALS[level - 1], METALS[level]
        pad_width = max(width, TOP_WIDTH) if above == TOPMETAL1 else width
        pad_height = max(height, TOP_WIDTH) if above == TOPMETAL1 else height
        rect(below, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)
        rect(above, x - pad_width / 2, y - pad_height / 2, x + pad_width / 2, y + pad_height / 2, net)
        cuts = cut_array(VIAS[level - 1], x, y, width, height, net)
        if record:
            net_graph(net)["vias"].append({"layer": NAMES[VIAS[level - 1]], "a": node(below, x, y),
                                           "b": node(above, x, y), "cuts": cuts})


# kit cells and PCells

def pcell_library(variants):
    BUILD.mkdir(parents=True, exist_ok=True)
    spec = BUILD / "pcells.json"
    out = BUILD / "pcells.gds"
    spec.write_text(json.dumps(variants, indent=1, sort_keys=True))
    # The kit's PCell library writes its preprocessed modules under fixed names in the temporary
    # folder, so two layouts built at once (the sign-off's fault builds) would trip over each other.
    with tempfile.TemporaryDirectory() as private:
        subprocess.run(["klayout", "-zz", "-rd", f"spec_file={spec}", "-rd", f"out_file={out}",
                        "-r", str(ROOT / "layout" / "pcells.py")], check=True, env=dict(os.environ, TMPDIR=private))
    return {cell.name: cell for cell in gdstk.read_gds(str(out)).cells}


def um(value):
    return value * 1e-6


variants = {}


def resistor_variant(size):
    name = f"rppd_w{size[0]:g}_l{size[1]:g}".replace(".", "p")
    variants[name] = ["rppd", {"w": um(size[0]), "l": um(size[1]), "b": 0}]
    return name


def cap_variant(side):
    name = f"cmim_{side:g}".replace(".", "p")
    variants[name] = ["cmim", {"w": um(side), "l": um(side)}]
    return name


def mos_variant(size):
    name = f"nmoshv_w{size[0]:g}_ng{size[1]}"
    variants[name] = ["nmosHV", {"w": um(size[0]), "l": um(MOS_L), "ng": size[1]}]
    return name


for size in (INBUF_TAIL, INBUF_SINK, MILLER_TAIL, MILLER_FIRST_SINK, MILLER_SECOND_SINK):
    mos_variant(size)
for size in (INBUF_TERM, INBUF_LOAD, MILLER_LB_RES, MILLER_LOAD, MILLER_FC_RES,
             MILLER_DELAY_RES, MILLER_DCOL_RES, MILLER_QB_RES):
    resistor_variant(size)
for side in (INBUF_CM_CAP, MILLER_COUPLING_CAP, MILLER_DCOL_CAP, MILLER_FEEDBACK_CAP):
    cap_variant(side)
cells = pcell_library(variants)
kit = {cell.name: cell for cell in gdstk.read_gds(str(KIT_GDS)).cells}

pins = {}  # (device, terminal) -> (x, y) of the Metal2 pad that a drop leaves from
ends = {}  # (device, terminal) -> node at the device, where its terminal current enters


def place(cell, x, y, rotation=0.0, x_reflection=False):
    top.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=x_reflection))


# devices

NPN_PAD = (0.72, 1.54)  # two by four Via1 cuts


SUPPLY_COLLECTORS = {"i_qfp", "i_qfp2", "i_qfn", "i_qfn2", "m_qda", "m_qdb"}
QUAD = {f"m_q{k}{f}" for k in "3456" for f in "ab"}
WIDE_PAD = (1.13, 1.54)  # three by four cuts, reaching outwards


def npn(name, x, y, mirrored=False):
    """Kit npn13G2 (Nx = 1), collector and base on Metal1 paddles to Via1 arrays beside the emitter.

    The paddles are 1.6 um deep, because a collector carries up to 1.44 mA at fast_hot and
    Metal1 is rated 1 mA/um.
    """
    side = -1 if mirrored else 1
    if mirrored:
        place(kit["npn13G2"], x, y, rotation=math.pi, x_reflection=True)
    else:
        place(kit["npn13G2"], x, y)
    collector = (x - side * 1.6, y + 1.78)
    base = (x + side * 1.6, y - 1.79)
    rect(METAL1, x - side * 2.05, y + 1.01, x + side * 0.925, y + 2.6)
    rect(METAL1, x + side * 2.05, y - 2.6, x - side * 0.975, y - 1.02)
    if name in SUPPLY_COLLECTORS:
        # a collector that feeds from vcc gets a wider pad, grown away from the emitter
        collector = (x - side * (1.6 + (WIDE_PAD[0] - NPN_PAD[0]) / 2), collector[1])
        rect(METAL1, collector[0] - WIDE_PAD[0] / 2 - 0.05, y + 1.01, collector[0] + WIDE_PAD[0] / 2 + 0.05, y + 2.6)
    if name in QUAD:
        # so does a quad base, for the loop's resistance
        base = (x + side * (1.6 + (WIDE_PAD[0] - NPN_PAD[0]) / 2), base[1])
        rect(METAL1, base[0] - WIDE_PAD[0] / 2 - 0.05, y - 2.6, base[0] + WIDE_PAD[0] / 2 + 0.05, y - 1.02)
    for terminal_name, (px, py), strip_y in (("c", collector, y + 1.13), ("b", base, y - 1.14)):
        owner = (name, terminal_name)
        wide = (terminal_name == "c" and name in SUPPLY_COLLECTORS) or (terminal_name == "b" and name in QUAD)
        size = WIDE_PAD if wide else NPN_PAD
        rect(METAL2, px - size[0] / 2, py - size[1] / 2, px + size[0] / 2, py + size[1] / 2, owner)
        cuts = cut_array(VIA1, px, py, size[0], size[1], owner)
        pins[owner] = (px, py)
        ends[owner] = node(METAL1, x, strip_y)
        # paddle from the device's strip to the pad, then the array
        record_paddle(owner, node(METAL1, x, strip_y), node(METAL1, px, py), 1.6, 1.58)
        record_cut(owner, VIA1, node(METAL1, px, py), node(METAL2, px, py), cuts)
    pins[(name, "e")] = (x, y)
    ends[(name, "e")] = node(METAL2, x, y)
    shapes.append((METAL2, (name, "e"), x - 0.925, y - 0.785, x + 0.925, y + 0.77))


# Terminal pieces are kept under their (device, terminal) owner until the nets are known.
pieces = {}


def record_paddle(owner, a, b, length, width, layer=METAL1):
    pieces.setdefault(owner, []).append(("wire", layer, a, b, length, width))


def record_cut(owner, via, a, b, cuts):
    pieces.setdefault(owner, []).append(("via", via, a, b, cuts))


DRAIN_DROP = {}


def mos(name, size, x, y, drain_near, gate_near, drop_width, bar_height):
    """Kit nmosHV, sources down to the ground rail, drains on a Metal2 bar, gates on a poly bar."""
    DRAIN_DROP[name] = drop_width
    width, fingers = size
    finger = width / fingers
    place(cells[mos_variant(size)], x, y)
    pitch = 0.88
    strips = [x + 0.07 + i * pitch for i in range(fingers + 1)]
    drain_y = y + finger / 2
    drains = strips[1::2]
    owner_d, owner_s = (name, "d"), (name, "s")

    # sources, each strip carrying its one or two fingers
    for i, left in enumerate(strips):
        if i % 2 == 0:
            rect(METAL1, left - 0.2, RAIL[1], left + 0.36, y)
            served = (1 if i == 0 else 0) + (1 if i == fingers else 0)
            share = (2 - served) / fingers
            centre = left + 0.08
            record_paddle(owner_s, node(METAL1, centre, y), node(METAL1, centre, RAIL_Y), y - RAIL_Y, 0.56)
            pieces.setdefault(owner_s, []).append(("end", node(METAL1, centre, y), share))
            rail_taps.append(centre)

    # drains, two cuts a strip onto the bar
    for left in drains:
        centre = left + 0.08
        rect(METAL1, centre - 0.2, drain_y - 0.5, centre + 0.2, drain_y + 0.5)
        cuts = cut_array(VIA1, centre, drain_y, 0.4, 1.0, owner_d)
        record_cut(owner_d, VIA1, node(METAL1, centre, drain_y), node(METAL2, centre, drain_y), cuts)
        pieces.setdefault(owner_d, []).append(("end", node(METAL1, centre, drain_y), 1 / len(drains)))
    bar = [left + 0.08 for left in drains]
    rect(METAL2, bar[0] - 0.2, drain_y - bar_height / 2, bar[-1] + 0.2, drain_y + bar_height / 2, owner_d)
    for k in range(len(bar) - 1):
        pieces.setdefault(owner_d, []).append(("wire", METAL2, node(METAL2, bar[k], drain_y),
                                               node(METAL2, bar[k + 1], drain_y), bar[k + 1] - bar[k], bar_height))

    # gates
    gates = [x + 0.34 + i * pitch + MOS_L / 2 for i in range(fingers)]
    rect(GATPOLY, gates[0] - MOS_L / 2, y + finger + 0.1, gates[-1] + MOS_L / 2, y + finger + 0.6)
    for centre in gates:
        square(CONT, centre, y + finger + 0.35, 0.16)
    rect(METAL1, gates[0] - MOS_L / 2, y + finger + 0.2, gates[-1] + MOS_L / 2, y + finger + 0.6)
    rect(THICKOX, x - 0.27, y - 0.52, strips[-1] + 0.43, y + finger + 1.0)
    # the drain's drop keeps clear of the drops from the HBT row above
    taken = [px for (device, _), (px, _) in pins.items() if device[2] == "q"]
    clear = [value for value in bar if all(abs(value - px) > drop_width / 2 + 1.1 for px in taken)]
    drain_x = min(clear or bar, key=lambda value: abs(value - drain_near))
    gate_x = min((value for value in gates if abs(value - drain_x) > drop_width / 2 + 0.7),
                 key=lambda value: abs(value - gate_near))
    square(METAL1, gate_x, y + finger + 0.4, PAD)
    square(VIA1, gate_x, y + finger + 0.4, VIA)
    vias.append((VIA1, (name, "g"), gate_x, y + finger + 0.4))
    square(METAL2, gate_x, y + finger + 0.4, PAD, (name, "g"))
    pins[(name, "g")] = (gate_x, y + finger + 0.4)
    ends[(name, "g")] = node(METAL2, gate_x, y + finger + 0.4)
    pins[owner_d] = (drain_x, drain_y)
    ends[owner_d] = None
    ends[owner_s] = None
    return strips[-1] + 0.16


HEADS = {}


VCC_HEADS = {(name, "plus") for name in ("i_rlp", "i_rln", "m_rlp", "m_rln", "m_rfp", "m_rfn", "m_rfp2", "m_rfn2")}
HEAD_STEP = CUT + CUT_SPACE


def resistor_head(name, terminal_name, x, y, length, vertical, outward=0):
    """Via1 cuts along an rppd head (0.3 um of Metal1 across the body), a Metal2 pad over them.

    A head that takes a load's supply current gets a second column of cuts on Metal1 grown
    outwards, away from the body.
    """
    owner = (name, terminal_name)
    width, height = (0.3, length) if vertical else (length, 0.3)
    cuts = cut_array(VIA1, x, y, width, height, owner, enclosure=0.05)
    pad = (PAD, length) if vertical else (length, PAD)
    if owner in VCC_HEADS and vertical:
        outer = x + outward * HEAD_STEP
        rect(METAL1, min(x, outer) - 0.15, y - length / 2, max(x, outer) + 0.15, y + length / 2)
        cuts += cut_array(VIA1, outer, y, width, height, owner, enclosure=0.05)
        x = (x + outer) / 2
        pad = (PAD + HEAD_STEP, length)
    HEADS[owner] = pad
    rect(METAL2, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2, owner)
    pins[owner] = (x, y)
    ends[owner] = node(METAL1, x, y)
    record_cut(owner, VIA1, node(METAL1, x, y), node(METAL2, x, y), cuts)


HEAD_GAP = {}
BIAS_RESISTORS = ("m_rqp", "m_rqn", "m_rbp", "m_rbn")


def resistor(name, size, x, y):
    """Kit rppd standing, minus at the bottom."""
    width, length = size
    HEAD_GAP[name] = length + 0.56
    place(cells[resistor_variant(size)], x, y)
    resistor_head(name, "minus", x + width / 2, y - 0.28, width - 0.1, vertical=False)
    resistor_head(name, "plus", x + width / 2, y + length + 0.28, width - 0.1, vertical=False)


def resistor_across(name, size, x, y, minus_left=False):
    """Kit rppd lying down, its footprint starting at (x, y)."""
    width, length = size
    HEAD_GAP[name] = length + 0.56
    if minus_left:
        place(cells[resistor_variant(size)], x + 0.61, y + width, rotation=-math.pi / 2)
        left, right = "minus", "plus"
    else:
        place(cells[resistor_variant(size)], x + length + 0.61, y, rotation=math.pi / 2)
        left, right = "plus", "minus"
    resistor_head(name, left, x + 0.33, y + width / 2, width - 0.1, vertical=True, outward=-1)
    resistor_head(name, right, x + 0.89 + length, y + width / 2, width - 0.1, vertical=True, outward=1)
    return x + length + 1.22


TAB = 2.5  # TopMetal1 tab over the top plate, two columns of TopVia1
CAP_PAD = (1.8, 2.9)  # four by seven cuts from Metal5 down to Metal2


def capacitor(name, side, x, y, top_left=False, inset=0.5):
    """Kit cmim, MIM corner at (x, y), both plates brought out below its lower edge."""
    place(cells[cap_variant(side)], x, y)
    pad = CAP_PAD if side > 5 else (0.8, 1.3)
    bottom_x, top_x = (x + side - inset, x + TAB / 2) if top_left else (x + inset, x + side - TAB / 2)
    # bottom plate: Metal5 tongue, then arrays down to Metal2
    owner = (name, "bottom")
    centre = y - 0.9 - pad[1] / 2
    rect(METAL5, bottom_x - pad[0] / 2, centre - pad[1] / 2, bottom_x + pad[0] / 2, y - 0.6, owner)
    pins[owner] = (bottom_x, centre)
    ends[owner] = node(METAL5, bottom_x, y - 0.6)
    pieces.setdefault(owner, []).append(("wire", METAL5, node(METAL5, bottom_x, y - 0.6),
                                         node(METAL5, bottom_x, centre), y - 0.6 - centre, pad[0]))
    stack_pieces(owner, bottom_x, centre, 2, 5, pad)
    # top plate: the TopMetal1 tab runs across the whole plate, because Magic joins TopMetal1
    # to the plate only over the MIM, and a tab that stops on the plate leaves a TM1.a step
    owner = (name, "top")
    tab = (x - 0.02, x + TAB) if top_left else (x + side - TAB, x + side + 0.02)
    low = y - 1.0 - pad[1] - 0.35
    rect(TOPMETAL1, tab[0], low, tab[1], y + side + 0.02)
    rect(METAL5, top_x - pad[0] / 2, low, top_x + pad[0] / 2, y - 0.85, owner)
    centre = (low + y - 0.85) / 2
    cuts = cut_array(TOPVIA1, top_x, centre, TAB, y - 0.85 - low, owner)
    pieces.setdefault(owner, []).append(("via", TOPVIA1, node(METAL5, top_x, centre),
                                         node(TOPMETAL1, top_x, centre), cuts))
    ends[owner] = node(TOPMETAL1, top_x, centre)
    stack_pieces(owner, top_x, centre, 2, 5, pad)
    pins[owner] = (top_x, centre)
    return x + side + 0.6


def stack_pieces(owner, x, y, low, high, pad):
    """Via arrays from Metal index low to high at a device pin, kept as the pin's pieces."""
    for level in range(low, high):
        below, above = METALS[level - 1], METALS[level]
        rect(below, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2, owner)
        rect(above, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2, owner)
        cuts = cut_array(VIAS[level - 1], x, y, pad[0], pad[1], owner)
        record_cut(owner, VIAS[level - 1], node(below, x, y), node(above, x, y), cuts)


# rows and channels
CHANNELS = {}


def channel(name, y0, widths):
    """Tracks of the given widths, bottom up, GAP apart; returns the channel's top."""
    centres = []
    y = y0 + GAP
    for width in widths:
        centres.append(y + width / 2)
        y += width + GAP
    CHANNELS[name] = (y0, widths, centres)
    return y


def track_y(name, index):
    return CHANNELS[name][2][index]


def track_width(name, index, net_name=None):
    if net_name is not None:
        return TRACK[name].get(net_name, 0.6 if name != "ch3" else 0.4)
    return CHANNELS[name][1][index]


FINGER = 5.0
CIP_OFFSET = -2.15
RQ_OFFSET = 19.0
MOS_Y = 0.0

# Channel slots, bottom up. Inbuf nets, the Miller lower pair's and the Miller quad's
# occupy different stretches of the core, so they share slots, and the channels stay short.
T1 = {"vbn": 0, "i_tail": 1, "m_tail": 1, "buf_p": 2, "em_n": 2, "buf_n": 3, "em_p": 4, "fb": 5, "fd": 6}
ch1_top = channel("ch1", MOS_Y + FINGER + 1.4, [0.4, 2.0, 1.6, 1.6, 1.4, 1.0, 1.0])
NPN_Y = ch1_top + 3.6

# The Miller outputs and then the quad bases take the lowest slots, next to most of their pins.
# The two outputs and the two quad bases each have a slot between them whose nets lie elsewhere
# along the core, because coupling between the two sides of the loop counts twice.
T = {"out_p": 0, "rf_p": 0, "rf_n": 1, "lb_p": 1, "out_n": 2, "col_p": 2, "col_n": 3, "lb_n": 3,
     "lo_p": 4, "vcm_in": 4, "fd": 5, "lo_n": 6, "buf_p": 6, "fb": 7, "buf_n": 7,
     "dl": 8, "dtop": 8, "fc": 9, "gnd": 10, "dcol": 11}
ch2_top = channel("ch2", NPN_Y + 4.4, [0.6, 0.8, 1.6, 1.6, 1.6, 2.0, 1.6, 1.0, 1.6, 0.6, 0.8, 1.6])

# vcc strap over the resistor row
VCC_STRAP = (ch2_top + 0.3, ch2_top + 6.9)
LOW_Y = ch2_top + 0.6
HIGH_Y = LOW_Y + 12.2  # the cap tabs keep TM1.b from the strap; the terminations, 8 um wide, sit under no capacitor
channel("ch3", HIGH_Y + MILLER_QB_RES[1] + 0.8, [0.4, 0.4, 0.4])

# ground strap under the sinks: Metal1 rail with substrate taps, Metal2 to Metal5 and TopMetal1
RAIL = (-4.6, -1.0)
RAIL_Y = (RAIL[0] + RAIL[1]) / 2
rail_taps = []

# Miller HBT row: followers and quad mirrored about AXIS, the lower pair in common
# centroid at the left end next to its coupling capacitors, the diodes at the right end
MILLER_ROW = ["m_qgp", "m_qgp2", "m_qfp", "m_qfp2", "m_q3a", "m_q4a", "m_q5a", "m_q6a",
              "m_q6b", "m_q5b", "m_q4b", "m_q3b", "m_qfn2", "m_qfn", "m_qgn2", "m_qgn"]
LOWER_PAIR = ["m_q1a", "m_q2a", "m_q2b", "m_q1b"]
AXIS = 185.0


def slot(k):
    return AXIS + (k - 7.5) * NPN_PITCH


def mirror(x):
    return 2 * AXIS - x


for k, name in enumerate(MILLER_ROW):
    npn(name, slot(k), NPN_Y, mirrored=k > 7)
for k, name in enumerate(LOWER_PAIR):
    npn(name, slot(k - 4), NPN_Y)
npn("m_qda", slot(16), NPN_Y)
npn("m_qdb", slot(17), NPN_Y)

# inbuf HBTs: the pair in common centroid between its followers
INBUF_AXIS = slot(-4) - 4.0 * NPN_PITCH - 14.0
for k, name in enumerate(["i_qfp", "i_qfp2", "i_q1a", "i_q2a", "i_q2b", "i_q1b", "i_qfn2", "i_qfn"]):
    npn(name, INBUF_AXIS + (k - 3.5) * NPN_PITCH, NPN_Y, mirrored=k > 3)


def at(name, terminal_name="e"):
    return pins[(name, terminal_name)][0]


# current sinks: the follower sinks mirrored under the quad, the tail under the lower pair.
# Drain drops and bars take the sink's whole current at fast_hot, up to 4.3 mA in the inbuf tail.
gap = 2.0
width_second = MILLER_SECOND_SINK[1] * 0.88 + 0.3
width_first = MILLER_FIRST_SINK[1] * 0.88 + 0.3
width_tail = MILLER_TAIL[1] * 0.88 + 0.3
x = AXIS - 1.0 - width_first
mos("m_mfp", MILLER_FIRST_SINK, x, MOS_Y, drain_near=at("m_qfp"), gate_near=x + width_first - 2.0,
    drop_width=1.0, bar_height=1.0)
x -= gap + width_second
mos("m_mgp", MILLER_SECOND_SINK, x, MOS_Y, drain_near=at("m_qgp"), gate_near=x + width_second - 4.0,
    drop_width=1.0, bar_height=1.0)
x -= gap + width_tail
mos("m_mt", MILLER_TAIL, x, MOS_Y, drain_near=at("m_q2a"), gate_near=x + 2.0,
    drop_width=2.0, bar_height=1.8)
miller_sinks_left = x
x = AXIS + 1.0
mos("m_mfn", MILLER_FIRST_SINK, x, MOS_Y, drain_near=at("m_qfn"), gate_near=x + 2.0,
    drop_width=1.0, bar_height=1.0)
x += width_first + gap
mos("m_mgn", MILLER_SECOND_SINK, x, MOS_Y, drain_near=at("m_qgn"), gate_near=x + 4.0,
    drop_width=1.0, bar_height=1.0)
miller_sinks_right = x + width_second

width_inbuf_sink = INBUF_SINK[1] * 0.88 + 0.3
width_inbuf_tail = INBUF_TAIL[1] * 0.88 + 0.3
x = miller_sinks_left - 3.0 - width_inbuf_sink
mos("i_mfn", INBUF_SINK, x, MOS_Y, drain_near=at("i_qfn"), gate_near=x + 4.0,
    drop_width=1.6, bar_height=1.4)
x -= gap + width_inbuf_tail
mos("i_mt", INBUF_TAIL, x, MOS_Y, drain_near=INBUF_AXIS, gate_near=x + 4.0,
    drop_width=3.0, bar_height=2.6)
x -= gap + width_inbuf_sink
mos("i_mfp", INBUF_SINK, x, MOS_Y, drain_near=at("i_qfp"), gate_near=x + 4.0,
    drop_width=1.6, bar_height=1.4)
LEFT_EDGE = x - 4.0
RIGHT_EDGE = max(miller_sinks_right, slot(17) + 3.35) + 5.5

# short resistors, lying down, both pins into ch2


def lay(name, size, terminal_name, x_pin, other, mirrored=False):
    """Resistor lying down with one terminal at x_pin, mirrored into the right half if asked."""
    length = size[1]
    if mirrored:
        x_pin = mirror(x_pin)
        other = {"left": "right", "right": "left"}[other]
    minus_left = (terminal_name == "minus") == (other == "right")
    x = x_pin - 0.33 if other == "right" else x_pin - 0.89 - length
    resistor_across(name, size, x, LOW_Y, minus_left=minus_left)


for side, mirrored in (("p", False), ("n", True)):
    lay(f"m_rl{side}", MILLER_LOAD, "minus", at("m_q4a", "c"), "right", mirrored)
    lay(f"m_rf{side}", MILLER_FC_RES, "minus", at("m_qfp", "c"), "right", mirrored)
    lay(f"m_rf{side}2", MILLER_FC_RES, "minus", at("m_qfp2", "c"), "left", mirrored)
    lay(f"m_rd{side}", MILLER_DELAY_RES, "plus", at("m_qgp", "b"), "right", mirrored)
# The resistor under the diodes carries the second followers' whole 2.9 mA, more than a drop
# between its two heads 1.06 um apart can take, so each head leaves sideways on a Metal2 tab
# to a 1.6 um drop. It sits right of the diodes, under the dcol capacitor's top plate.
rdc_x = slot(17) + 3.35
resistor_across("m_rdc", MILLER_DCOL_RES, rdc_x, LOW_Y, minus_left=True)
for terminal_name, shift in (("minus", -1.34), ("plus", 1.0)):
    head_x, head_y = pins[("m_rdc", terminal_name)]
    tab_x = head_x + shift
    length = HEADS[("m_rdc", terminal_name)][1]
    rect(METAL2, min(head_x, tab_x) - 0.2, head_y - length / 2, max(head_x, tab_x) + 0.2, head_y + length / 2,
         ("m_rdc", terminal_name))
    record_paddle(("m_rdc", terminal_name), node(METAL2, head_x, head_y), node(METAL2, tab_x, head_y),
                  abs(shift), length, METAL2)
    pins[("m_rdc", terminal_name)] = (tab_x, head_y)
JOGGED = {"m_rdc": 1.6, "m_rlp": 1.0, "m_rln": 1.0}
lay("i_rlp", INBUF_LOAD, "minus", at("i_q2a", "c"), "right")
lay("i_rln", INBUF_LOAD, "minus", at("i_q1b", "c"), "left")
resistor_across("i_rtp", INBUF_TERM, LEFT_EDGE + 3.0, LOW_Y, minus_left=True)
resistor_across("i_rtn", INBUF_TERM, LEFT_EDGE + 8.0, LOW_Y, minus_left=True)

# capacitors and the long bias resistors
# The feedback capacitors sit over the middle of the quad, top plates (quad bases) inwards, so
# that the quad-base nets stay short; the followers' outputs, which drive them, run the longer way.
cfn_x = AXIS - 2.5 - MILLER_FEEDBACK_CAP
capacitor("m_cfn", MILLER_FEEDBACK_CAP, cfn_x, HIGH_Y, inset=1.1)
capacitor("m_cfp", MILLER_FEEDBACK_CAP, mirror(cfn_x) - MILLER_FEEDBACK_CAP, HIGH_Y, top_left=True, inset=1.1)
capacitor("m_cdc", MILLER_DCOL_CAP, RIGHT_EDGE - 2.0 - MILLER_DCOL_CAP, HIGH_Y, inset=6.0)
cip_x = at("m_q1a") - 3.35 + CIP_OFFSET
capacitor("m_cip", MILLER_COUPLING_CAP, cip_x, HIGH_Y)
capacitor("m_cin", MILLER_COUPLING_CAP, cip_x + MILLER_COUPLING_CAP + 3.0, HIGH_Y)
capacitor("i_ccm", INBUF_CM_CAP, LEFT_EDGE + 13.4, HIGH_Y)
resistor("m_rqn", MILLER_QB_RES, AXIS - RQ_OFFSET - 0.5, HIGH_Y)
resistor("m_rqp", MILLER_QB_RES, AXIS + RQ_OFFSET - 0.5, HIGH_Y)
resistor("m_rbp", MILLER_LB_RES, cip_x - 3.5, HIGH_Y)
resistor("m_rbn", MILLER_LB_RES, cip_x - 5.5, HIGH_Y)

# nets: Metal2 drops from the pins (device, terminal, channel) to one Metal3 track a
# channel, and Metal4 risers (x, [channels], width) between channels
NETS = {}


def net(name, tracks, drops, risers=(), port=None, equal=None):
    NETS[name] = dict(tracks=tracks, drops=drops, risers=risers, port=port, equal=equal)


def quad(names, terminal_name, channel_name):
    return [(f"m_q{name}", terminal_name, channel_name) for name in names]


# inbuf
net("rf_p", {"ch2": T["rf_p"]}, [("i_q1a", "b", "ch2"), ("i_q1b", "b", "ch2"), ("i_rtp", "minus", "ch2")],
    port=("left", "ch2"))
net("rf_n", {"ch2": T["rf_n"]}, [("i_q2a", "b", "ch2"), ("i_q2b", "b", "ch2"), ("i_rtn", "minus", "ch2")],
    port=("left", "ch2"))
net("vcm_in", {"ch2": T["vcm_in"]}, [("i_rtp", "plus", "ch2"), ("i_rtn", "plus", "ch2"), ("i_ccm", "top", "ch2")],
    port=("left", "ch2"))
net("i_col_p", {"ch2": T["col_p"]}, [("i_q2a", "c", "ch2"), ("i_q2b", "c", "ch2"), ("i_rlp", "minus", "ch2"),
                                     ("i_qfp", "b", "ch2"), ("i_qfp2", "b", "ch2")])
net("i_col_n", {"ch2": T["col_n"]}, [("i_q1a", "c", "ch2"), ("i_q1b", "c", "ch2"), ("i_rln", "minus", "ch2"),
                                     ("i_qfn", "b", "ch2"), ("i_qfn2", "b", "ch2")])
net("i_tail", {"ch1": T1["i_tail"]}, [(name, "e", "ch1") for name in ("i_q1a", "i_q2a", "i_q2b", "i_q1b")] +
    [("i_mt", "d", "ch1")])
net("buf_p", {"ch1": T1["buf_p"], "ch2": T["buf_p"]},
    [("i_qfp", "e", "ch1"), ("i_qfp2", "e", "ch1"), ("i_mfp", "d", "ch1"),
     ("i_qfp2", "e", "ch2"), ("m_cip", "top", "ch2")])
net("buf_n", {"ch1": T1["buf_n"], "ch2": T["buf_n"]},
    [("i_qfn", "e", "ch1"), ("i_qfn2", "e", "ch1"), ("i_mfn", "d", "ch1"),
     ("i_qfn2", "e", "ch2"), ("m_cin", "top", "ch2")])

# Miller lower pair
net("lb_p", {"ch2": T["lb_p"]}, [("m_q1a", "b", "ch2"), ("m_q1b", "b", "ch2"), ("m_rbp", "minus", "ch2"),
                                 ("m_cip", "bottom", "ch2")])
net("lb_n", {"ch2": T["lb_n"]}, [("m_q2a", "b", "ch2"), ("m_q2b", "b", "ch2"), ("m_rbn", "minus", "ch2"),
                                 ("m_cin", "bottom", "ch2")])
net("vlb", {"ch3": 0}, [("m_rbp", "plus", "ch3"), ("m_rbn", "plus", "ch3")], port=("left", "ch3"))
net("m_tail", {"ch1": T1["m_tail"]}, [("m_mt", "d", "ch1")] +
    [(name, "e", "ch1") for name in ("m_q1a", "m_q2a", "m_q2b", "m_q1b")])
net("em_n", {"ch1": T1["em_n"]}, [("m_q1a", "c", "ch1"), ("m_q1b", "c", "ch1")] +
    quad(["3a", "3b", "4a", "4b"], "e", "ch1"), equal="em_p")
net("em_p", {"ch1": T1["em_p"]}, [("m_q2a", "c", "ch1"), ("m_q2b", "c", "ch1")] +
    quad(["5a", "5b", "6a", "6b"], "e", "ch1"), equal="em_n")

# quad and loads
net("lo_p", {"ch2": T["lo_p"]}, quad(["3a", "3b", "6a", "6b"], "b", "ch2") +
    [("m_rqp", "minus", "ch2"), ("m_cfp", "top", "ch2")], equal="lo_n")
net("lo_n", {"ch2": T["lo_n"]}, quad(["4a", "4b", "5a", "5b"], "b", "ch2") +
    [("m_rqn", "minus", "ch2"), ("m_cfn", "top", "ch2")], equal="lo_p")
net("vqb", {"ch3": 1}, [("m_rqp", "plus", "ch3"), ("m_rqn", "plus", "ch3")], port=("left", "ch3"))
net("out_p", {"ch2": T["out_p"]}, quad(["4a", "4b", "6a", "6b"], "c", "ch2") +
    [("m_rlp", "minus", "ch2"), ("m_qfp", "b", "ch2"), ("m_qfp2", "b", "ch2")],
    risers=[(AXIS - 2.6, ["ch2", "bottom"], 0.6)], port=("bottom", None), equal="out_n")
net("out_n", {"ch2": T["out_n"]}, quad(["3a", "3b", "5a", "5b"], "c", "ch2") +
    [("m_rln", "minus", "ch2"), ("m_qfn", "b", "ch2"), ("m_qfn2", "b", "ch2")],
    risers=[(AXIS + 2.6, ["ch2", "bottom"], 0.6)], port=("bottom", None), equal="out_p")

# followers and the lag section, mirrored
for side in ("p", "n"):
    net(f"fc_{side}", {"ch2": T["fc"]}, [(f"m_qf{side}", "c", "ch2"), (f"m_rf{side}", "minus", "ch2")])
    net(f"fc_{side}2", {"ch2": T["fc"]}, [(f"m_qf{side}2", "c", "ch2"), (f"m_rf{side}2", "minus", "ch2")])
    net(f"fb_{side}", {"ch1": T1["fb"], "ch2": T["fb"]},
        [(f"m_qf{side}", "e", "ch1"), (f"m_qf{side}2", "e", "ch1"), (f"m_mf{side}", "d", "ch1"),
         (f"m_qf{side}", "e", "ch2"), (f"m_rd{side}", "minus", "ch2")])
    net(f"dl_{side}", {"ch2": T["dl"]}, [(f"m_qg{side}", "b", "ch2"), (f"m_qg{side}2", "b", "ch2"),
                                         (f"m_rd{side}", "plus", "ch2")])
net("fd_p", {"ch1": T1["fd"], "ch2": T["fd"]}, [("m_qgp", "e", "ch1"), ("m_qgp2", "e", "ch1"), ("m_mgp", "d", "ch1"),
                                                ("m_qgp", "e", "ch2"), ("m_cfn", "bottom", "ch2")])
net("fd_n", {"ch1": T1["fd"], "ch2": T["fd"]}, [("m_qgn", "e", "ch1"), ("m_qgn2", "e", "ch1"), ("m_mgn", "d", "ch1"),
                                                ("m_qgn", "e", "ch2"), ("m_cfp", "bottom", "ch2")])
net("dcol", {"ch2": T["dcol"]}, [(name, "c", "ch2") for name in ("m_qgp", "m_qgp2", "m_qgn", "m_qgn2")] +
    [("m_rdc", "plus", "ch2"), ("m_cdc", "top", "ch2")])
net("dtop", {"ch2": T["dtop"]}, [("m_qda", "e", "ch2"), ("m_qdb", "e", "ch2"), ("m_rdc", "minus", "ch2")])

# bias and the capacitors' ground plates
net("vbn", {"ch1": T1["vbn"]}, [(name, "g", "ch1") for name in
                                ("i_mfp", "i_mt", "i_mfn", "m_mgp", "m_mfp", "m_mt", "m_mfn", "m_mgn")],
    port=("left", "ch1"))
net("gnd", {"ch2": T["gnd"]}, [("i_ccm", "bottom", "ch2"), ("m_cdc", "bottom", "ch2")],
    risers=[(LEFT_EDGE + 1.5, ["ch2", "rail"], 1.0), (RIGHT_EDGE - 1.5, ["ch2", "rail"], 1.0)])

# supplies straight up from the devices into the vcc strap, and down into the ground strap
VCC_DROPS = [("i_qfp", "c"), ("i_qfp2", "c"), ("i_qfn", "c"), ("i_qfn2", "c"), ("m_qda", "c"), ("m_qdb", "c"),
             ("i_rlp", "plus"), ("i_rln", "plus"), ("m_rlp", "plus"), ("m_rln", "plus"),
             ("m_rfp", "plus"), ("m_rfn", "plus"), ("m_rfp2", "plus"), ("m_rfn2", "plus")]
DIODE_BASES = [("m_qda", "b"), ("m_qdb", "b")]
VCC_RISER = 2.4
SINKS = ["i_mfp", "i_mt", "i_mfn", "m_mgp", "m_mfp", "m_mt", "m_mfn", "m_mgn"]

BOTTOM_EDGE = RAIL[0] - 0.6

# drawing the nets
owner = {}
for name, spec in NETS.items():
    for device, terminal_name, _ in spec["drops"]:
        owner[(device, terminal_name)] = name
for key in VCC_DROPS + DIODE_BASES:
    owner[key] = "vcc"
for name in SINKS:
    owner[(name, "s")] = "gnd"


def drop_width(net_name, device, terminal_name, channel_name):
    """Drop width from the terminal's current, and within 0.9 um beside an emitter."""
    track = track_width(channel_name, NETS[net_name]["tracks"][channel_name], net_name)
    width = max(track, 0.7) if net_name in LOOP | INPUT else track
    kind = device[2]
    if kind == "q" and terminal_name in ("c", "b"):
        passes_plate = (terminal_name == "c") == (channel_name == "ch1")
        limit = PLATE_DROP if passes_plate else SIDE_DROP
    elif kind == "q" and net_name == "m_tail":
        limit = TAIL_DROP
    elif kind == "q":
        limit = 1.6
    elif kind == "r":
        if device in JOGGED:
            return JOGGED[device]
        limit = 0.4 if device in BIAS_RESISTORS else min(1.6, HEAD_GAP[device] - 0.66)
    elif kind == "c":
        limit = 1.2 if net_name in LOOP else WIRE
    elif terminal_name == "d":
        return max(width, DRAIN_DROP[device])
    else:
        limit = width
    return max(min(width, limit), WIRE)


landings = {}  # (net, track y) -> [(x, width)] of the via arrays on that track


def drop(net_name, x, y, to_y, width, track, padded=True):
    """Metal2 from a pin down or up to a track, then a Via2 array onto the track.

    A drop that lands beside another of its net shares that one's array, joined on Metal2,
    so that no two arrays of a net overlap with their cuts out of step.
    """
    vrun(net_name, METAL2, x, [y, to_y], width)
    # the loop's signal nets land on a 1.2 um pad, three by three cuts, whatever their drop and track
    pad = LANDED.get(net_name, (0.0, 0.0)) if padded else (0.0, 0.0)
    landing = (max(width, pad[0]), max(track, min(pad[1], track + 0.2)))
    for other_x, other_width, other_y in landings.setdefault((net_name, round(to_y, 3)), []):
        if abs(other_x - x) < (landing[0] + max(other_width, pad[0])) / 2 + SPACING_CHECK:
            if abs(other_x - x) > 1e-6:
                height = min(width, other_width, track)
                cover = max(width, other_width)
                rect(METAL2, min(x, other_x), to_y - cover / 2, max(x, other_x), to_y + cover / 2, net_name)
                # two drops side by side along their common run are filled in between
                gap = abs(other_x - x) - (width + other_width) / 2
                if gap > 0:
                    nearer = min(abs(y - to_y), abs(other_y - to_y)) * (1 if y > to_y else -1)
                    low_edge = min(x, other_x) + (width if x < other_x else other_width) / 2
                    rect(METAL2, low_edge, to_y, low_edge + gap, to_y + nearer, net_name)
                record_wire(net_name, METAL2, node(METAL2, x, to_y), node(METAL2, other_x, to_y),
                            abs(other_x - x), height)
            return other_x
    via_array(net_name, x, to_y, 2, 3, *landing)
    landings[(net_name, round(to_y, 3))].append((x, width, y))
    return x


def level(spec, reach):
    if reach == "rail":
        return RAIL_Y
    if reach == "bottom":
        return BOTTOM_EDGE + 0.5
    return track_y(reach, spec["tracks"][reach])


RISING_EMITTERS = {device for spec in NETS.values() for device, terminal_name, channel_name in spec["drops"]
                   if terminal_name == "e" and channel_name == "ch2"}

spans = {}
for name, spec in NETS.items():
    spans[name] = {channel_name: [] for channel_name in spec["tracks"]}
    for device, terminal_name, channel_name in spec["drops"]:
        x, y = pins[(device, terminal_name)]
        index = spec["tracks"][channel_name]
        to_y = track_y(channel_name, index)
        width = drop_width(name, device, terminal_name, channel_name)
        passes_plate = device[2] == "q" and (terminal_name, channel_name) in (("c", "ch1"), ("b", "ch2"))
        if passes_plate and name in LOOP:
            # past the emitter plate the drop widens, less beside an emitter that rises too
            clear = NPN_Y + (2.7 if channel_name == "ch2" else -2.7)
            vrun(name, METAL2, x, [y, clear], PLATE_DROP)
            y, width = clear, SIDE_DROP if device in RISING_EMITTERS else LANDING
        landed = drop(name, x, y, to_y, width, track_width(channel_name, index, name),
                      padded=device not in BIAS_RESISTORS)
        spans[name][channel_name].append(landed)
    for x, reach, width in spec["risers"]:
        levels = [level(spec, c) for c in reach]
        vrun(name, METAL4, x, levels, width)
        for c, y in zip(reach, levels):
            if c in spec["tracks"]:
                track = track_width(c, spec["tracks"][c], name)
                if name in LANDED:
                    pad = LANDED[name]
                    via_array(name, x, y, 3, 4, max(width, pad[0]), max(track, min(pad[1], track + 0.2)))
                else:
                    via_array(name, x, y, 3, 4, width, track)
                spans[name][c].append(x)
    if spec["port"] and spec["port"][0] == "left":
        spans[name][spec["port"][1]].append(LEFT_EDGE)

# Mirrored nets whose tracks differ in length get a stub on the shorter one, so
# that both halves of the loop carry the same wiring.
stubs = {}
for name, spec in NETS.items():
    if spec["equal"]:
        for channel_name, xs in spans[name].items():
            other = spans[spec["equal"]][channel_name]
            shortfall = (max(other) - min(other)) - (max(xs) - min(xs))
            if shortfall > 0:
                leftwards = name.endswith("_p") and name != "em_p"
                stubs[(name, channel_name)] = min(xs) - shortfall if leftwards else max(xs) + shortfall

for name, spec in NETS.items():
    for channel_name, index in spec["tracks"].items():
        xs = list(spans[name][channel_name])
        y = track_y(channel_name, index)
        width = track_width(channel_name, index, name)
        hrun(name, METAL3, y, xs, width)
        if (name, channel_name) in stubs:
            stub = stubs[(name, channel_name)]
            low, high = sorted((stub, min(xs) if stub < min(xs) else max(xs)))
            rect(METAL3, low - width / 2, y - width / 2, high + width / 2, y + width / 2, name)
    if spec["port"]:
        where, channel_name = spec["port"]
        if where == "left":
            layer, x, y = METAL3, LEFT_EDGE + 0.5, track_y(channel_name, spec["tracks"][channel_name])
            half = track_width(channel_name, spec["tracks"][channel_name], name) / 2
            rect(PINS[layer], x - 0.5, y - half, x + 0.5, y + half)
            net_graph(name)["pins"].append(node(METAL3, LEFT_EDGE, y))
        else:
            x, reach, width = spec["risers"][0]
            layer, y = METAL4, BOTTOM_EDGE + 0.5
            rect(PINS[layer], x - width / 2, y - 0.3, x + width / 2, y + 0.5)
            net_graph(name)["pins"].append(node(METAL4, x, y))
        top.add(gdstk.Label(name, (x, y), layer=TEXTS[layer][0], texttype=TEXTS[layer][1]))

# every inner net labelled, so that the extracted netlist names it as the schematic does
for name, spec in NETS.items():
    if spec["port"] or name == "gnd":
        continue
    channel_name, index = next(iter(spec["tracks"].items()))
    x = min(spans[name][channel_name])
    top.add(gdstk.Label(flat_net(name), (x, track_y(channel_name, index)), layer=TEXTS[METAL3][0],
                        texttype=TEXTS[METAL3][1]))

# vcc strap: Metal3 to TopMetal1 over the resistor row, pins at both edges
strap_low, strap_high = VCC_STRAP
strap_y = (strap_low + strap_high) / 2
vcc_taps = [LEFT_EDGE, RIGHT_EDGE]
for device, terminal_name in VCC_DROPS:
    x, y = pins[(device, terminal_name)]
    if device[2] == "q":
        # collector straight up through ch2 on 1.6 um of Metal2, set outwards to clear a rising
        # emitter, into the strap's lower edge
        emitter_x = pins[(device, "e")][0]
        outward = 1 if x > emitter_x else -1
        riser = emitter_x + outward * (0.925 + 0.35 + VCC_RISER / 2)
        landing = strap_low + 1.1
        rect(METAL2, min(x, riser) - 0.2, y - NPN_PAD[1] / 2, max(x, riser) + 0.2, y + NPN_PAD[1] / 2, "vcc")
        record_wire("vcc", METAL2, node(METAL2, x, y), node(METAL2, riser, y), abs(riser - x), NPN_PAD[1])
        vrun("vcc", METAL2, riser, [y, landing], VCC_RISER, extend=False)
        via_array("vcc", riser, landing, 2, 3, VCC_RISER, 2.0)
        record_wire("vcc", METAL3, node(METAL3, riser, landing), node(METAL3, riser, strap_y), strap_y - landing, 3.0)
        x = riser
    else:
        # resistor head inside the strap: Via2 cuts along the head
        cuts = cut_array(VIA2, x, y, *HEADS[(device, terminal_name)], "vcc")
        net_graph("vcc")["vias"].append({"layer": "Via2", "a": node(METAL2, x, y), "b": node(METAL3, x, strap_y),
                                         "cuts": cuts})
    vcc_taps.append(x)


def laminated(net_name, low, high, y0, y1, x0, x1, taps, gaps=(), pitch=4.0, top_reach=None):
    """Strap of stacked metals from index low to high, arrays every pitch, recorded along its centre.

    With top_reach, the top metal alone runs on up to that height.
    """
    y = (y0 + y1) / 2
    height = y1 - y0
    columns = [x0 + pitch / 2 + k * pitch for k in range(int((x1 - x0) / pitch))]
    for level in range(low, high + 1):
        layer = METALS[level - 1]
        pieces_x = [(x0, x1)]
        for gap_layer, g0, g1 in gaps:
            if gap_layer == layer:
                pieces_x = [(a, min(b, g0)) for a, b in pieces_x if a < g0] + \
                           [(max(a, g1), b) for a, b in pieces_x if b > g1]
        reach = top_reach if top_reach is not None and level == high else y1
        for a, b in pieces_x:
            rect(layer, a, y0, b, reach, net_name)
            inside = sorted(set([a, b] + [t for t in taps + columns if a <= t <= b]))
            for k in range(len(inside) - 1):
                record_wire(net_name, layer, node(layer, inside[k], y), node(layer, inside[k + 1], y),
                            inside[k + 1] - inside[k], reach - y0)
    for level in range(low, high):
        below, above = METALS[level - 1], METALS[level]
        for cx in columns:
            if any(g0 - 1.0 < cx < g1 + 1.0 for gap_layer, g0, g1 in gaps if gap_layer in (below, above)):
                continue
            cuts = cut_array(VIAS[level - 1], cx, y, pitch - 1.0, height - 0.2, net_name)
            net_graph(net_name)["vias"].append({"layer": NAMES[VIAS[level - 1]], "a": node(below, cx, y),
                                                "b": node(above, cx, y), "cuts": cuts})
    return columns


# TopMetal2 on top carries most of the current along the core
laminated("vcc", 3, 7, strap_low, strap_high, LEFT_EDGE, RIGHT_EDGE, vcc_taps)
for x in (LEFT_EDGE, RIGHT_EDGE):
    rect(PINS[TOPMETAL1], x, strap_low, x + (1.0 if x == LEFT_EDGE else -1.0), strap_high)
    top.add(gdstk.Label("vcc", (x + (0.5 if x == LEFT_EDGE else -0.5), strap_y), layer=TEXTS[TOPMETAL1][0],
                        texttype=TEXTS[TOPMETAL1][1]))
    net_graph("vcc")["pins"].append(node(TOPMETAL1, x, strap_y))

# diodes: base joined to the collector paddle on Metal1 beside the emitter
for device, _ in DIODE_BASES:
    x, y = pins[(device, "e")]
    rect(METAL1, x - 2.05, y + 1.01, x + 2.05, y + 2.6)
    rect(METAL1, x + 1.25, y - 2.6, x + 2.05, y + 2.6)
    record_paddle((device, "b"), node(METAL1, pins[(device, "b")][0], pins[(device, "b")][1]),
                  node(METAL1, pins[(device, "c")][0], pins[(device, "c")][1]), 3.2 + 3.46, 0.8)

# ground strap: substrate taps under a Metal1 rail, Metal2 to Metal5 and TopMetal1 over it,
# with a gap in Metal4 where the Miller outputs leave at the bottom edge
rect(ACTIV, LEFT_EDGE + 0.2, RAIL[0] + 0.2, RIGHT_EDGE - 0.2, RAIL[0] + 0.8)
rect(PSD, LEFT_EDGE + 0.1, RAIL[0] + 0.1, RIGHT_EDGE - 0.1, RAIL[0] + 0.9)
for i in range(int((RIGHT_EDGE - LEFT_EDGE - 0.7) / 0.36)):
    square(CONT, LEFT_EDGE + 0.45 + i * 0.36, RAIL[0] + 0.5, 0.16)
out_gap = [(layer, AXIS - 2.6 - 1.8, AXIS + 2.6 + 1.8) for layer in (METAL3, METAL4, METAL5, TOPMETAL1)]
gnd_taps = sorted(set(rail_taps + [LEFT_EDGE, RIGHT_EDGE, LEFT_EDGE + 1.5, RIGHT_EDGE - 1.5]))
# the TopMetal1 of the strap also covers the sinks, for less drop along the core
laminated("gnd", 1, 6, RAIL[0], RAIL[1], LEFT_EDGE, RIGHT_EDGE, gnd_taps, gaps=out_gap, pitch=3.0,
          top_reach=MOS_Y + FINGER + 0.8)
for x in (LEFT_EDGE, RIGHT_EDGE):
    rect(PINS[TOPMETAL1], x, RAIL[0], x + (1.0 if x == LEFT_EDGE else -1.0), RAIL[1])
    top.add(gdstk.Label("gnd", (x + (0.5 if x == LEFT_EDGE else -0.5), RAIL_Y), layer=TEXTS[TOPMETAL1][0],
                        texttype=TEXTS[TOPMETAL1][1]))
    net_graph("gnd")["pins"].append(node(TOPMETAL1, x, RAIL_Y))

# ground sense: the VBN reference of the bias cell returns here, under the Miller tail
SENSE_X = min(rail_taps, key=lambda value: abs(value - (miller_sinks_left + width_tail / 2)))
rect(PINS[METAL2], SENSE_X - 0.5, RAIL[0], SENSE_X + 0.5, RAIL[0] + 1.0)
top.add(gdstk.Label("gnd", (SENSE_X, RAIL[0] + 0.5), layer=TEXTS[METAL2][0], texttype=TEXTS[METAL2][1]))
reference = node(METAL2, SENSE_X, RAIL_Y)


# spacing check between the nets' own wires, ahead of DRC and LVS
def check():
    resolved = sorted(((layer, owner.get(key, key), x0, y0, x1, y1) for layer, key, x0, y0, x1, y1 in shapes),
                      key=lambda item: item[2])
    faults = []
    for i, (layer, net_name, x0, y0, x1, y1) in enumerate(resolved):
        for other in resolved[i + 1:]:
            if other[2] > x1 + SPACING_CHECK:
                break
            if other[0] != layer:
                continue
            gap_x = max(other[2] - x1, x0 - other[4])
            gap_y = max(other[3] - y1, y0 - other[5])
            # one net's own shapes may touch or be joined by a third; DRC judges their notches
            if other[1] == net_name:
                continue
            if max(gap_x, gap_y) < SPACING_CHECK:
                faults.append(f"{layer} {net_name} ({x0:.2f},{y0:.2f}) against {other[1]} ({other[2]:.2f},{other[3]:.2f})")
    # vias of one net that overlap without coinciding make an odd-sized cut
    ordered = sorted(vias, key=lambda item: item[2])
    for i, (layer, key, x, y) in enumerate(ordered):
        for other in ordered[i + 1:]:
            if other[2] - x >= VIA + 0.22:
                break
            if other[0] == layer and 0 < max(abs(other[2] - x), abs(other[3] - y)) < VIA + 0.22 - 1e-6:
                faults.append(f"{layer} vias at ({x:.2f},{y:.2f}) and ({other[2]:.2f},{other[3]:.2f})")
    return faults


# terminal pieces into their nets
for key, items in pieces.items():
    net_name = owner.get(key)
    if net_name is None:
        raise SystemExit(f"core.py: {key} is on no net")
    for item in items:
        if item[0] == "wire":
            record_wire(net_name, item[1], item[2], item[3], item[4], item[5])
        elif item[0] == "via":
            net_graph(net_name)["vias"].append({"layer": NAMES[item[1]], "a": item[2], "b": item[3], "cuts": item[4]})
        else:
            terminal(net_name, key[0], key[1] if key[0][2] in "qm" else "net", item[1], item[2], side=key[1])
for key, at_node in ends.items():
    if at_node is not None and key in owner:
        kind = key[1] if key[0][2] in "qm" else "net"
        terminal(owner[key], key[0], kind, at_node, side=key[1])

faults = check()
for fault in faults:
    print("core.py: too close:", fault, file=sys.stderr)

library = gdstk.Library("lawdiv", unit=1e-6, precision=1e-9)
library.add(top, *top.dependencies(True))
BUILD.mkdir(parents=True, exist_ok=True)
library.write_gds(str(BUILD / "core.gds"))
wiring = {"generator": "layout/core.py", "reference": {"net": "gnd", "node": reference},
          "nets": {flat_net(name): dict(body, loop=name in LOOP) for name, body in sorted(graph.items())}}
(BUILD / "core_wiring.json").write_text(json.dumps(wiring, indent=1))
(x0, y0), (x1, y1) = top.bounding_box()
print(f"core.gds: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(faults)} spacing faults")
sys.exit(1 if faults else 0)
