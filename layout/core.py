"""Layout of the Lawdiv core (input buffer and Miller divider), written to build/layout/core.gds."""

import json
import math
import os
import pathlib
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
KIT_GDS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# device sizes (um), as in cells/inbuf.spice and cells/miller.spice: rppd (w, l),
# sg13_hv_nmos (w, ng), cap_cmim side. The kit's rppd is at least 0.5 um long (Rppd.e),
# so the schematic's 0.49 um resistors are drawn at 0.5 um.
INBUF_TERM = (8.0, 1.27)
INBUF_LOAD = (6.0, 2.05)
INBUF_CM_CAP = 20.0
INBUF_TAIL = (300.0, 60)
INBUF_SINK = (150.0, 30)

MILLER_COUPLING_CAP = 11.5
MILLER_LB_RES = (1.0, 7.5)
MILLER_DEGEN = (4.0, 0.5)
MILLER_TAIL = (200.0, 40)
MILLER_LOAD = (6.0, 5.56)
MILLER_FC_RES = (2.0, 1.25)
MILLER_FIRST_SINK = (100.0, 20)
MILLER_DELAY_RES = (2.0, 1.25)
MILLER_DELAY_CAP = 2.8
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
PINS = {METAL3: (30, 2), METAL4: (50, 2)}
TEXTS = {METAL3: (30, 25), METAL4: (50, 25)}

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

WIRE = 0.4
PAD = 0.4
VIA = 0.19
TRACK_PITCH = 1.0
NPN_PITCH = 7.5
SPACING_CHECK = 0.3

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


def stack(x, y, low, high, net):
    """Vias and pads from metal index low to high (1 = Metal1)."""
    for level in range(low, high):
        square(VIAS[level - 1], x, y, VIA)
        vias.append((VIAS[level - 1], net, x, y))
        square(METALS[level - 1], x, y, PAD, net)
        square(METALS[level], x, y, PAD, net)


# kit cells and PCells

def pcell_library(variants):
    BUILD.mkdir(parents=True, exist_ok=True)
    spec = BUILD / "pcells.json"
    out = BUILD / "pcells.gds"
    spec.write_text(json.dumps(variants, indent=1, sort_keys=True))
    subprocess.run(["klayout", "-zz", "-rd", f"spec_file={spec}", "-rd", f"out_file={out}",
                    "-r", str(ROOT / "layout" / "pcells.py")], check=True)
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
for size in (INBUF_TERM, INBUF_LOAD, MILLER_LB_RES, MILLER_DEGEN, MILLER_LOAD, MILLER_FC_RES,
             MILLER_DELAY_RES, MILLER_DCOL_RES, MILLER_QB_RES):
    resistor_variant(size)
for side in (INBUF_CM_CAP, MILLER_COUPLING_CAP, MILLER_DELAY_CAP, MILLER_DCOL_CAP, MILLER_FEEDBACK_CAP):
    cap_variant(side)
cells = pcell_library(variants)
kit = {cell.name: cell for cell in gdstk.read_gds(str(KIT_GDS)).cells}

pins = {}  # (device, terminal) -> (x, y)


def place(cell, x, y, rotation=0.0, x_reflection=False):
    top.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=x_reflection))


# devices

def npn(name, x, y, mirrored=False):
    """Kit npn13G2 (Nx = 1), collector and base pads 1.6 um either side of the emitter."""
    side = -1 if mirrored else 1
    if mirrored:
        place(kit["npn13G2"], x, y, rotation=math.pi, x_reflection=True)
    else:
        place(kit["npn13G2"], x, y)
    rect(METAL1, x - side * 1.795, y + 1.02, x, y + 1.26)
    square(METAL1, x - side * 1.6, y + 1.14, PAD)
    stack(x - side * 1.6, y + 1.14, 1, 2, (name, "c"))
    rect(METAL1, x, y - 1.26, x + side * 1.795, y - 1.02)
    square(METAL1, x + side * 1.6, y - 1.14, PAD)
    stack(x + side * 1.6, y - 1.14, 1, 2, (name, "b"))
    pins[(name, "c")] = (x - side * 1.6, y + 1.14)
    pins[(name, "b")] = (x + side * 1.6, y - 1.14)
    pins[(name, "e")] = (x, y)
    shapes.append((METAL2, (name, "e"), x - 0.925, y - 0.77, x + 0.925, y + 0.785))


def mos(name, size, x, y, drain_near, gate_near):
    """Kit nmosHV, sources to the ground rail, drains on a Metal2 bar, gates on a poly bar."""
    width, fingers = size
    finger = width / fingers
    place(cells[mos_variant(size)], x, y)
    pitch = 0.88
    strips = [x + 0.07 + i * pitch for i in range(fingers + 1)]
    drain_y = y + 0.7 * finger
    for i, left in enumerate(strips):
        if i % 2 == 0:
            rect(METAL1, left, y - 1.3, left + 0.16, y)
        else:
            square(METAL1, left + 0.08, drain_y, PAD)
            square(VIA1, left + 0.08, drain_y, VIA)
    rect(METAL2, strips[1] + 0.08 - PAD / 2, drain_y - WIRE / 2,
         strips[-2] + 0.08 + PAD / 2, drain_y + WIRE / 2, (name, "d"))
    gates = [x + 0.34 + i * pitch + MOS_L / 2 for i in range(fingers)]
    rect(GATPOLY, gates[0] - MOS_L / 2, y + finger + 0.1, gates[-1] + MOS_L / 2, y + finger + 0.6)
    for centre in gates:
        square(CONT, centre, y + finger + 0.35, 0.16)
    rect(METAL1, gates[0] - MOS_L / 2, y + finger + 0.2, gates[-1] + MOS_L / 2, y + finger + 0.6)
    rect(THICKOX, x - 0.27, y - 0.52, strips[-1] + 0.43, y + finger + 1.0)
    drain_x = min((left + 0.08 for left in strips[1::2] if abs(left + 0.08 - drain_near) > 0.7),
                  key=lambda value: abs(value - drain_near))
    gate_x = min((value for value in gates if abs(value - drain_x) > 1.0), key=lambda value: abs(value - gate_near))
    stack(gate_x, y + finger + 0.4, 1, 2, (name, "g"))
    pins[(name, "g")] = (gate_x, y + finger + 0.4)
    pins[(name, "d")] = (drain_x, drain_y)
    return strips[-1] + 0.16


def resistor_pin(name, terminal, x, y):
    square(VIA1, x, y, VIA)
    square(METAL2, x, y, PAD, (name, terminal))
    pins[(name, terminal)] = (x, y)


def resistor(name, size, x, y):
    """Kit rppd standing, minus at the bottom."""
    width, length = size
    place(cells[resistor_variant(size)], x, y)
    resistor_pin(name, "minus", x + width / 2, y - 0.28)
    resistor_pin(name, "plus", x + width / 2, y + length + 0.28)


def resistor_across(name, size, x, y, minus_left=False):
    """Kit rppd lying down, its footprint starting at (x, y)."""
    width, length = size
    if minus_left:
        place(cells[resistor_variant(size)], x + 0.61, y + width, rotation=-math.pi / 2)
        resistor_pin(name, "minus", x + 0.33, y + width / 2)
        resistor_pin(name, "plus", x + 0.89 + length, y + width / 2)
    else:
        place(cells[resistor_variant(size)], x + length + 0.61, y, rotation=math.pi / 2)
        resistor_pin(name, "plus", x + 0.33, y + width / 2)
        resistor_pin(name, "minus", x + 0.89 + length, y + width / 2)
    return x + length + 1.22


def capacitor(name, side, x, y, top_left=False):
    """Kit cmim, MIM corner at (x, y), both plates brought out at the lower edge."""
    place(cells[cap_variant(side)], x, y)
    bottom_x, top_x = (x + side - 0.5, x + 0.8) if top_left else (x + 0.5, x + side - 0.8)
    rect(METAL5, bottom_x - 0.5, y - 2.6, bottom_x + 0.5, y - 0.6, (name, "bottom"))
    stack(bottom_x, y - 2.2, 2, 5, (name, "bottom"))
    rect(METAL5, top_x - 0.5, y - 2.6, top_x + 0.5, y - 1.3, (name, "top"))
    # The tab runs across the whole plate. Magic joins TopMetal1 to the plate only
    # over the MIM, and a tab that stops on the plate leaves a TM1.a step.
    tab = (x - 0.02, x + 1.62) if top_left else (x + side - 1.62, x + side + 0.02)
    rect(TOPMETAL1, tab[0], y - 2.6, tab[1], y + side + 0.02)
    square(TOPVIA1, top_x, y - 1.95, 0.42)
    stack(top_x, y - 1.95, 2, 5, (name, "top"))
    pins[(name, "bottom")] = (bottom_x, y - 2.2)
    pins[(name, "top")] = (top_x, y - 1.95)
    return x + side + 0.6


# rows and channels
CHANNELS = {}


def channel(name, y0, tracks):
    CHANNELS[name] = (y0, tracks)
    return y0 + 0.5 + tracks * TRACK_PITCH


def track_y(name, index):
    y0, tracks = CHANNELS[name]
    assert index < tracks, (name, index)
    return y0 + 0.5 + (index + 0.5) * TRACK_PITCH


FINGER = 5.0
CDP_OFFSET = 1.6
CIP_OFFSET = -1.65
RQ_OFFSET = 15.0
MOS_Y = 0.0
ch1_top = channel("ch1", MOS_Y + FINGER + 1.4, 11)
NPN_Y = ch1_top + 3.6
ch2_top = channel("ch2", NPN_Y + 4.0, 23)
LOW_Y = ch2_top + 0.6
HIGH_Y = LOW_Y + 6.6 + 2.6  # the inbuf terminations, 8 um wide, sit under no capacitor
ch3_top = channel("ch3", HIGH_Y + MILLER_QB_RES[1] + 0.8, 3)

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


def at(name, terminal="e"):
    return pins[(name, terminal)][0]


# current sinks: the follower sinks mirrored under the quad, the tail under the lower pair
gap = 2.0
width_second = MILLER_SECOND_SINK[1] * 0.88 + 0.3
width_first = MILLER_FIRST_SINK[1] * 0.88 + 0.3
width_tail = MILLER_TAIL[1] * 0.88 + 0.3
x = AXIS - 1.0 - width_first
mos("m_mfp", MILLER_FIRST_SINK, x, MOS_Y, drain_near=at("m_qfp"), gate_near=x + width_first - 2.0)
x -= gap + width_second
mos("m_mgp", MILLER_SECOND_SINK, x, MOS_Y, drain_near=at("m_qgp"), gate_near=x + width_second - 4.0)
x -= gap + width_tail
mos("m_mt", MILLER_TAIL, x, MOS_Y, drain_near=at("m_q2a"), gate_near=x + 2.0)
miller_sinks_left = x
x = AXIS + 1.0
mos("m_mfn", MILLER_FIRST_SINK, x, MOS_Y, drain_near=at("m_qfn"), gate_near=x + 2.0)
x += width_first + gap
mos("m_mgn", MILLER_SECOND_SINK, x, MOS_Y, drain_near=at("m_qgn"), gate_near=x + 4.0)
miller_sinks_right = x + width_second

width_inbuf_sink = INBUF_SINK[1] * 0.88 + 0.3
width_inbuf_tail = INBUF_TAIL[1] * 0.88 + 0.3
x = miller_sinks_left - 3.0 - width_inbuf_sink
mos("i_mfn", INBUF_SINK, x, MOS_Y, drain_near=at("i_qfn"), gate_near=x + 4.0)
x -= gap + width_inbuf_tail
mos("i_mt", INBUF_TAIL, x, MOS_Y, drain_near=INBUF_AXIS, gate_near=x + 4.0)
x -= gap + width_inbuf_sink
mos("i_mfp", INBUF_SINK, x, MOS_Y, drain_near=at("i_qfp"), gate_near=x + 4.0)
LEFT_EDGE = x - 4.0
RIGHT_EDGE = max(miller_sinks_right, slot(17) + 3.35) + 4.0

# short resistors, lying down, both pins into ch2


def lay(name, size, terminal, x_pin, other, mirrored=False):
    """Resistor lying down with one terminal at x_pin, mirrored into the right half if asked."""
    length = size[1]
    if mirrored:
        x_pin = mirror(x_pin)
        other = {"left": "right", "right": "left"}[other]
    minus_left = (terminal == "minus") == (other == "right")
    x = x_pin - 0.33 if other == "right" else x_pin - 0.89 - length
    resistor_across(name, size, x, LOW_Y, minus_left=minus_left)


for side, mirrored in (("p", False), ("n", True)):
    lay(f"m_rl{side}", MILLER_LOAD, "minus", at("m_q4a", "c"), "right", mirrored)
    lay(f"m_rf{side}", MILLER_FC_RES, "minus", at("m_qfp", "c"), "left", mirrored)
    lay(f"m_rf{side}2", MILLER_FC_RES, "minus", at("m_qfp2", "c"), "left", mirrored)
    lay(f"m_rd{side}", MILLER_DELAY_RES, "plus", at("m_qgp", "b"), "right", mirrored)
for name in ("m_re1a", "m_re2a", "m_re2b", "m_re1b"):
    lay(name, MILLER_DEGEN, "minus", at("m_q" + name[-2:]), "left")
lay("m_rdc", MILLER_DCOL_RES, "minus", (at("m_qda") + at("m_qdb")) / 2 - 0.5, "right")
lay("i_rlp", INBUF_LOAD, "minus", at("i_q2a", "c"), "right")
lay("i_rln", INBUF_LOAD, "minus", at("i_q1b", "c"), "left")
resistor_across("i_rtp", INBUF_TERM, LEFT_EDGE + 3.0, LOW_Y, minus_left=True)
resistor_across("i_rtn", INBUF_TERM, LEFT_EDGE + 8.0, LOW_Y, minus_left=True)

# capacitors and the long bias resistors
cfn_x = at("m_qgp") - 0.8
capacitor("m_cfn", MILLER_FEEDBACK_CAP, cfn_x, HIGH_Y, top_left=True)
capacitor("m_cfp", MILLER_FEEDBACK_CAP, mirror(cfn_x) - MILLER_FEEDBACK_CAP, HIGH_Y)
cdp_x = cfn_x + MILLER_FEEDBACK_CAP + CDP_OFFSET
capacitor("m_cdp", MILLER_DELAY_CAP, cdp_x, HIGH_Y)
capacitor("m_cdn", MILLER_DELAY_CAP, mirror(cdp_x) - MILLER_DELAY_CAP, HIGH_Y, top_left=True)
capacitor("m_cdc", MILLER_DCOL_CAP, AXIS - 8.0, HIGH_Y)
cip_x = at("m_q1a") - 3.35 + CIP_OFFSET
capacitor("m_cip", MILLER_COUPLING_CAP, cip_x, HIGH_Y)
capacitor("m_cin", MILLER_COUPLING_CAP, cip_x + MILLER_COUPLING_CAP + 3.0, HIGH_Y)
capacitor("i_ccm", INBUF_CM_CAP, LEFT_EDGE + 14.0, HIGH_Y)
resistor("m_rqn", MILLER_QB_RES, AXIS - RQ_OFFSET - 0.5, HIGH_Y)
resistor("m_rqp", MILLER_QB_RES, AXIS + RQ_OFFSET - 0.5, HIGH_Y)
resistor("m_rbp", MILLER_LB_RES, cip_x - 3.5, HIGH_Y)
resistor("m_rbn", MILLER_LB_RES, cip_x - 5.5, HIGH_Y)

# nets: Metal2 drops from the pins (device, terminal, channel) to one Metal3 track a
# channel, and Metal4 risers (x, [channels]) between channels
NETS = {}


def net(name, tracks, drops, risers=(), port=None, equal=None):
    NETS[name] = dict(tracks=tracks, drops=drops, risers=risers, port=port, equal=equal)


def quad(names, terminal, channel_name):
    return [(f"m_q{name}", terminal, channel_name) for name in names]


# ch2 tracks, bottom up. The Miller outputs and then the quad bases take the lowest,
# next to most of their pins, with inbuf nets (which end before the Miller starts)
# between them as spacers.
T = {"out_p": 0, "rf_p": 1, "rf_n": 2, "out_n": 3, "col_p": 4, "col_n": 5, "lo_p": 6, "vcm_in": 7,
     "dtop": 7, "lo_n": 8, "fd": 9, "fb": 10, "gnd": 11, "vcc": 12, "dl": 13, "fc": 14, "dcol": 15,
     "m_tail": 16, "de": 17, "lb_p": 18, "lb_n": 20, "buf_p": 21, "buf_n": 22}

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
net("i_tail", {"ch1": 1}, [(name, "e", "ch1") for name in ("i_q1a", "i_q2a", "i_q2b", "i_q1b")] +
    [("i_mt", "d", "ch1")])
net("buf_p", {"ch1": 2, "ch2": T["buf_p"]}, [("i_qfp", "e", "ch1"), ("i_qfp2", "e", "ch1"), ("i_mfp", "d", "ch1"),
                                             ("i_qfp2", "e", "ch2"), ("m_cip", "top", "ch2")])
net("buf_n", {"ch1": 3, "ch2": T["buf_n"]}, [("i_qfn", "e", "ch1"), ("i_qfn2", "e", "ch1"), ("i_mfn", "d", "ch1"),
                                             ("i_qfn2", "e", "ch2"), ("m_cin", "top", "ch2")])

# Miller lower pair
net("lb_p", {"ch2": T["lb_p"]}, [("m_q1a", "b", "ch2"), ("m_q1b", "b", "ch2"), ("m_rbp", "minus", "ch2"),
                                 ("m_cip", "bottom", "ch2")])
net("lb_n", {"ch2": T["lb_n"]}, [("m_q2a", "b", "ch2"), ("m_q2b", "b", "ch2"), ("m_rbn", "minus", "ch2"),
                                 ("m_cin", "bottom", "ch2")])
net("vlb", {"ch3": 0}, [("m_rbp", "plus", "ch3"), ("m_rbn", "plus", "ch3")], port=("left", "ch3"))
for transistor, resistor_name in (("m_q1a", "m_re1a"), ("m_q2a", "m_re2a"), ("m_q2b", "m_re2b"),
                                  ("m_q1b", "m_re1b")):
    net("de" + transistor[-2:], {"ch2": T["de"]}, [(transistor, "e", "ch2"), (resistor_name, "minus", "ch2")])
net("m_tail", {"ch1": 4, "ch2": T["m_tail"]}, [("m_mt", "d", "ch1")] +
    [(name, "plus", "ch2") for name in ("m_re1a", "m_re2a", "m_re2b", "m_re1b")],
    risers=[(at("m_q1a") + 2.6, ["ch1", "ch2"])])
net("em_n", {"ch1": 5}, [("m_q1a", "c", "ch1"), ("m_q1b", "c", "ch1")] + quad(["3a", "3b", "4a", "4b"], "e", "ch1"),
    equal="em_p")
net("em_p", {"ch1": 7}, [("m_q2a", "c", "ch1"), ("m_q2b", "c", "ch1")] + quad(["5a", "5b", "6a", "6b"], "e", "ch1"),
    equal="em_n")

# quad and loads
net("lo_p", {"ch2": T["lo_p"]}, quad(["3a", "3b", "6a", "6b"], "b", "ch2") +
    [("m_rqp", "minus", "ch2"), ("m_cfp", "bottom", "ch2")], equal="lo_n")
net("lo_n", {"ch2": T["lo_n"]}, quad(["4a", "4b", "5a", "5b"], "b", "ch2") +
    [("m_rqn", "minus", "ch2"), ("m_cfn", "bottom", "ch2")], equal="lo_p")
net("vqb", {"ch3": 1}, [("m_rqp", "plus", "ch3"), ("m_rqn", "plus", "ch3")], port=("left", "ch3"))
net("out_p", {"ch2": T["out_p"]}, quad(["4a", "4b", "6a", "6b"], "c", "ch2") +
    [("m_rlp", "minus", "ch2"), ("m_qfp", "b", "ch2"), ("m_qfp2", "b", "ch2")],
    risers=[(AXIS - 2.6, ["ch2", "bottom"])], port=("bottom", None), equal="out_n")
net("out_n", {"ch2": T["out_n"]}, quad(["3a", "3b", "5a", "5b"], "c", "ch2") +
    [("m_rln", "minus", "ch2"), ("m_qfn", "b", "ch2"), ("m_qfn2", "b", "ch2")],
    risers=[(AXIS + 2.6, ["ch2", "bottom"])], port=("bottom", None), equal="out_p")

# followers and the lag section, mirrored
for side in ("p", "n"):
    net(f"fc_{side}", {"ch2": T["fc"]}, [(f"m_qf{side}", "c", "ch2"), (f"m_rf{side}", "minus", "ch2")])
    net(f"fc_{side}2", {"ch2": T["fc"]}, [(f"m_qf{side}2", "c", "ch2"), (f"m_rf{side}2", "minus", "ch2")])
    net(f"fb_{side}", {"ch1": 9, "ch2": T["fb"]}, [(f"m_qf{side}", "e", "ch1"), (f"m_qf{side}2", "e", "ch1"),
                                                   (f"m_mf{side}", "d", "ch1"), (f"m_qf{side}", "e", "ch2"),
                                                   (f"m_rd{side}", "minus", "ch2")])
    net(f"dl_{side}", {"ch2": T["dl"]}, [(f"m_qg{side}", "b", "ch2"), (f"m_qg{side}2", "b", "ch2"),
                                         (f"m_rd{side}", "plus", "ch2"), (f"m_cd{side}", "top", "ch2")])
net("fd_p", {"ch1": 10, "ch2": T["fd"]}, [("m_qgp", "e", "ch1"), ("m_qgp2", "e", "ch1"), ("m_mgp", "d", "ch1"),
                                          ("m_qgp", "e", "ch2"), ("m_cfn", "top", "ch2")])
net("fd_n", {"ch1": 10, "ch2": T["fd"]}, [("m_qgn", "e", "ch1"), ("m_qgn2", "e", "ch1"), ("m_mgn", "d", "ch1"),
                                          ("m_qgn", "e", "ch2"), ("m_cfp", "top", "ch2")])
net("dcol", {"ch2": T["dcol"]}, [(name, "c", "ch2") for name in ("m_qgp", "m_qgp2", "m_qgn", "m_qgn2")] +
    [("m_rdc", "plus", "ch2"), ("m_cdc", "top", "ch2")])
net("dtop", {"ch2": T["dtop"]}, [("m_qda", "e", "ch2"), ("m_qdb", "e", "ch2"), ("m_rdc", "minus", "ch2")])

# supplies and bias
net("vcc", {"ch2": T["vcc"]}, [("i_qfp", "c", "ch2"), ("i_qfp2", "c", "ch2"), ("i_qfn", "c", "ch2"), ("i_qfn2", "c", "ch2"),
                               ("m_qda", "c", "ch2"), ("m_qda", "b", "ch2"),
                               ("m_qdb", "c", "ch2"), ("m_qdb", "b", "ch2"),
                               ("i_rlp", "plus", "ch2"), ("i_rln", "plus", "ch2"),
                               ("m_rlp", "plus", "ch2"), ("m_rln", "plus", "ch2"),
                               ("m_rfp", "plus", "ch2"), ("m_rfn", "plus", "ch2"),
                               ("m_rfp2", "plus", "ch2"), ("m_rfn2", "plus", "ch2")], port=("left", "ch2"))
net("vbn", {"ch1": 0}, [(name, "g", "ch1") for name in
                        ("i_mfp", "i_mt", "i_mfn", "m_mgp", "m_mfp", "m_mt", "m_mfn", "m_mgn")], port=("left", "ch1"))
net("gnd", {"ch2": T["gnd"]}, [("i_ccm", "bottom", "ch2"), ("m_cdp", "bottom", "ch2"), ("m_cdn", "bottom", "ch2"),
                               ("m_cdc", "bottom", "ch2")],
    risers=[(LEFT_EDGE + 1.0, ["ch2", "rail"]), (RIGHT_EDGE - 1.0, ["ch2", "rail"])], port=("left", "ch2"))

# probe labels for the start kick, on nets that are no ports
PROBES = {"lo_p": "xmil_lo_p", "lo_n": "xmil_lo_n"}

# ground rail with substrate taps under the sinks
RAIL = (-2.1, -1.3)
rect(METAL1, LEFT_EDGE, RAIL[0], RIGHT_EDGE, RAIL[1], "gnd")
tap_x0, tap_x1 = LEFT_EDGE + 0.2, RIGHT_EDGE - 0.2
rect(ACTIV, tap_x0, RAIL[0] + 0.1, tap_x1, RAIL[1] - 0.1)
rect(PSD, tap_x0 - 0.1, RAIL[0], tap_x1 + 0.1, RAIL[1])
for i in range(int((tap_x1 - tap_x0 - 0.3) / 0.36)):
    square(CONT, tap_x0 + 0.25 + i * 0.36, (RAIL[0] + RAIL[1]) / 2, 0.16)
BOTTOM_EDGE = RAIL[0] - 1.0

# drawing the nets
owner = {}
for name, spec in NETS.items():
    for device, terminal, _ in spec["drops"]:
        owner[(device, terminal)] = name


def drop(x, y, to_y, net_name):
    rect(METAL2, x - WIRE / 2, min(y, to_y) - WIRE / 2, x + WIRE / 2, max(y, to_y) + WIRE / 2, net_name)
    stack(x, to_y, 2, 3, net_name)


def level(spec, reach):
    if reach == "rail":
        return (RAIL[0] + RAIL[1]) / 2
    if reach == "bottom":
        return BOTTOM_EDGE + WIRE / 2
    return track_y(reach, spec["tracks"][reach])


spans = {}
for name, spec in NETS.items():
    spans[name] = {channel_name: [] for channel_name in spec["tracks"]}
    for device, terminal, channel_name in spec["drops"]:
        x, y = pins[(device, terminal)]
        drop(x, y, track_y(channel_name, spec["tracks"][channel_name]), name)
        spans[name][channel_name].append(x)
    for x, reach in spec["risers"]:
        levels = [level(spec, c) for c in reach]
        rect(METAL4, x - WIRE / 2, min(levels) - WIRE / 2, x + WIRE / 2, max(levels) + WIRE / 2, name)
        for c, y in zip(reach, levels):
            if c == "rail":
                stack(x, y, 1, 4, name)
            elif c in spec["tracks"]:
                stack(x, y, 3, 4, name)
                spans[name][c].append(x)
    if spec["port"] and spec["port"][0] == "left":
        spans[name][spec["port"][1]].append(LEFT_EDGE)

# Mirrored nets whose tracks differ in length get a stub on the shorter one, so
# that both halves of the loop carry the same wiring.
for name, spec in NETS.items():
    if spec["equal"]:
        for channel_name, xs in spans[name].items():
            other = spans[spec["equal"]][channel_name]
            shortfall = (max(other) - min(other)) - (max(xs) - min(xs))
            if shortfall > 0:
                if name.endswith("_p"):
                    xs.append(min(xs) - shortfall)
                else:
                    xs.append(max(xs) + shortfall)

for name, spec in NETS.items():
    for channel_name, index in spec["tracks"].items():
        xs = spans[name][channel_name]
        y = track_y(channel_name, index)
        rect(METAL3, min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2, name)
    if spec["port"]:
        where, channel_name = spec["port"]
        if where == "left":
            layer, x, y = METAL3, LEFT_EDGE + 0.5, track_y(channel_name, spec["tracks"][channel_name])
            rect(PINS[layer], x - 0.5, y - WIRE / 2, x + 0.5, y + WIRE / 2)
        else:
            layer, x, y = METAL4, spec["risers"][0][0], BOTTOM_EDGE + 0.5
            rect(PINS[layer], x - WIRE / 2, y - 0.5, x + WIRE / 2, y + 0.5)
        top.add(gdstk.Label(name, (x, y), layer=TEXTS[layer][0], texttype=TEXTS[layer][1]))
for name, text in PROBES.items():
    x = min(spans[name]["ch2"])
    y = track_y("ch2", NETS[name]["tracks"]["ch2"])
    top.add(gdstk.Label(text, (x, y), layer=TEXTS[METAL3][0], texttype=TEXTS[METAL3][1]))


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
            if other[1] == net_name and max(gap_x, gap_y) <= 0:
                continue
            if max(gap_x, gap_y) < SPACING_CHECK:
                faults.append(f"{layer} {net_name} ({x0:.2f},{y0:.2f}) against {other[1]} ({other[2]:.2f},{other[3]:.2f})")
    # vias of one net that overlap without coinciding make an odd-sized cut
    for i, (layer, key, x, y) in enumerate(vias):
        for other in vias[i + 1:]:
            if other[0] == layer and 0 < max(abs(other[2] - x), abs(other[3] - y)) < VIA + 0.22:
                faults.append(f"{layer} vias at ({x:.2f},{y:.2f}) and ({other[2]:.2f},{other[3]:.2f})")
    return faults


faults = check()
for fault in faults:
    print("core.py: too close:", fault, file=sys.stderr)

library = gdstk.Library("lawdiv", unit=1e-6, precision=1e-9)
library.add(top, *top.dependencies(True))
BUILD.mkdir(parents=True, exist_ok=True)
library.write_gds(str(BUILD / "core.gds"))
(x0, y0), (x1, y1) = top.bounding_box()
print(f"core.gds: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(faults)} spacing faults")
sys.exit(1 if faults else 0)
