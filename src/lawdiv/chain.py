"""Whole-chain ngspice decks for the command benches, run at the corner that signoff sets."""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

from . import netlist, selfheat

ROOT = pathlib.Path(__file__).resolve().parents[2]
STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Priority of the command benches' ngspice runs beside the plain decks (nice 0), whose test-mode
# runs are the longest. The edge searches run one step after another, so they share the decks'
# priority; the independent runs (div16 and its seeds, vce, quiet) take the processor that is left,
# which fills the cores while the searches bisect.
SEARCH_NICENESS = 0
BULK_NICENESS = 19
niceness = BULK_NICENESS

# settling before division is judged, and the judged output periods
SETTLE = 3e-9
JUDGED_PERIODS = 6


class SimulationError(RuntimeError):
    """ngspice failed, or left out something that a figure needs."""


def environment():
    """The corner, header and netlist that signoff hands to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDL", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddl": float(os.environ["SIGNOFF_VDDL"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
    }


def weakened_tail(setup, scale):
    """A copy of the netlist whose Miller tail sink has `scale` of its fingers, made the bench's netlist.

    The tail is found in the extracted core (a sink on xmil_tail) or in the schematic miller
    (xmt), and must be there exactly once. Width, finger count and junctions scale together, so
    the sink carries that share of its current at the same VBN.
    """
    def scaled(match):
        words = []
        for word in match.group(2).split():
            name, _, value = word.partition("=")
            if name.lower() == "ng":
                fingers = int(value) * scale
                if abs(fingers - round(fingers)) > 1e-9:
                    raise SimulationError(f"{int(value)} fingers cannot be scaled by {scale:g}")
                word = f"ng={round(fingers)}"
            elif name.lower() in ("w", "ad", "as", "pd", "ps"):
                word = f"{name}={netlist.value(value, {}) * scale:.6g}"
            words.append(word)
        return f"{match.group(1)} {' '.join(words)}"

    text = setup["netlist"].read_text()
    extracted = re.compile(r"^(x\S+ (?:\S+ vbn xmil_tail|xmil_tail vbn \S+) \S+ sg13_hv_nmos)(.*)$", re.I | re.M)
    schematic = re.compile(r"^(xmt tail vbn gnd \S+ sg13_hv_nmos)(.*)$", re.I | re.M)
    miller = re.search(r"^\.subckt miller\b.*?^\.ends", text, re.I | re.M | re.S)
    if extracted.search(text):
        count = len(extracted.findall(text))
        text = extracted.sub(scaled, text)
    elif miller:
        count = len(schematic.findall(miller.group(0)))
        text = text[:miller.start()] + schematic.sub(scaled, miller.group(0)) + text[miller.end():]
    else:
        count = 0
    if count != 1:
        raise SimulationError(f"{setup['netlist']}: {count} Miller tail sinks, expected one")
    path = setup["folder"] / "weakened_tail.spice"
    path.write_text(text)
    os.environ["SIGNOFF_NETLIST"] = str(path)
    setup["netlist"] = path


def source_peak(pin_dbm):
    """Open-circuit peak of the 100 ohm differential source for an available power."""
    return math.sqrt(8 * 100 * 10 ** (pin_dbm / 10) * 1e-3)


def normal_circuit(setup, fin, pin_dbm, iq_en="0"):
    """The chain in normal mode: 100 ohm source with bench-side DC blocks, idle tester port, loads, start kick.

    iq_en is the quadrature pin's source, a level or a time function.
    """
    return f"""{normal_drive(setup, fin, pin_dbm)}
viq_en iq_en 0 {iq_en}
xchip vcc vddl 0 rf_p rf_n tclk_p tclk_n test_en div_out tclk_out iq_en i_p i_n q_p q_n lawdiv selfheat=0
{_loads()}
{kick(setup, "xchip.xcore")}"""


def rf_drive(setup, fin, pin_dbm):
    """Supplies, test_en low, and the 100 ohm source with bench-side DC blocks."""
    vpeak = source_peak(pin_dbm)
    return f"""vcc vcc 0 {setup['vdd']}
vddl vddl 0 {setup['vddl']}
vten test_en 0 0
vsp src_p 0 dc 0 sin(0 {vpeak / 2} {fin} 0)
vsn src_n 0 dc 0 sin(0 {-vpeak / 2} {fin} 0)
rsp src_p blk_p 50
rsn src_n blk_n 50
cbp blk_p rf_p 100p
cbn blk_n rf_n 100p"""


def normal_drive(setup, fin, pin_dbm):
    """The RF drive and the idle tester port."""
    return f"""{rf_drive(setup, fin, pin_dbm)}
rtp tclk_p tidle 50
rtn tclk_n tidle 50
ctidle tidle 0 100p"""


def test_circuit(setup):
    """The chain in test mode: no RF, and the tester clock of the testmode bench.

    That is 200 MHz, 0.4 V peak differential at the pins and 150 ps edges, from 50 ohm a side
    around VCC - 0.15 V, with the first rising edge at 1 ns.
    """
    return f"""vcc vcc 0 {setup['vdd']}
vddl vddl 0 {setup['vddl']}
vten test_en 0 {setup['vddl']}
rsp rf_p vqin 50
rsn rf_n vqin 50
cqin vqin 0 100p
viq_en iq_en 0 0
vtcm tester_cm 0 {setup['vdd'] - 0.15}
vtp tester_p tester_cm pulse(-0.4 0.4 1n 150p 150p 2.35n 5n)
vtn tester_n tester_cm pulse(0.4 -0.4 1n 150p 150p 2.35n 5n)
rtp tester_p tclk_p 50
rtn tester_n tclk_n 50
xchip vcc vddl 0 rf_p rf_n tclk_p tclk_n test_en div_out tclk_out iq_en i_p i_n q_p q_n lawdiv selfheat=0
{_loads()}"""


def core_block(setup, tester="vcm_t vcm_t", clock_wires=True):
    """Bias, core, mux and first divide-by-2 as in the chain, with the top level's wire estimates and the start kick.

    The mux's tester inputs take `tester`. The first divide-by-2's output carries only its wire
    estimate, not the second stage. The duty corrector is there, off as in normal mode: its
    taps load the clock and its trim pair the mux loads, and without them the chain's locking
    edges at tt lay 100 to 200 MHz above the block's.
    """
    wires = """
cwc1 clk1_p 0 10f
cwc2 clk1_n 0 10f
cwc3 clk2_p 0 8f
cwc4 clk2_n 0 8f""" if clock_wires else ""
    return f"""xbias vcc vddl 0 vbn vqb vlb vcm_in vcm_t vbm 0 bias selfheat=0
xcore vcc 0 rf_p rf_n mil_p mil_n vbn vcm_in vqb vlb core selfheat=0
xmux vcc vddl 0 mil_p mil_n {tester} test_en clk1_p clk1_n tb_p tb_n vbn vbm mcol_p mcol_n mux selfheat=0
xdiv1 vcc 0 clk1_p clk1_n clk2_p clk2_n vbn div1_master_p div1_master_n div1_slave_p div1_slave_n div2 tail=23 follower=8 selfheat=0
xdcc vcc vddl 0 0 clk1_p clk1_n mcol_p mcol_n vbn dcc selfheat=0
cwm1 mil_p 0 5f
cwm2 mil_n 0 5f{wires}
{kick(setup, "xcore")}"""


def inner(setup, path, block, node):
    """Flat name of a node inside the core's inbuf or miller, schematic or extracted."""
    cells = netlist.read([setup["netlist"], ROOT / "cells" / "core.spice"])
    core = cells.get("core")
    if core is None:
        raise SimulationError("the netlist has no core")
    if any(instance.name == block for instance in core.instances):
        return f"{path}.{block}.{node}"
    return f"{path}.{block}_{node}"


def kick(setup, path):
    """About 20 mV differential on the quad bases from a 60 ps current pulse."""
    plus, minus = inner(setup, path, "xmil", "lo_p"), inner(setup, path, "xmil", "lo_n")
    return f"""ikickp 0 {plus} pulse(0 60u 0 10p 10p 50p 1)
ikickn {minus} 0 pulse(0 60u 0 10p 10p 50p 1)"""


class Start:
    """Operating point and self-heating of the circuit without mismatch, for the runs that start from it."""

    def __init__(self, nodes, dtemps, hot_rise_k):
        self.nodes = nodes
        self.dtemps = dtemps
        self.hot_rise_k = hot_rise_k

    def initial(self):
        """.ic lines that hold every node at the nominal solution until the transient starts."""
        return "\n".join(".ic " + " ".join(self.nodes[k:k + 8]) for k in range(0, len(self.nodes), 8))

    def alters(self):
        lines = [f"alter @{device}[dtemp] = {rise:.6g}" for device, rise in self.dtemps.items()]
        return "\n".join(lines + [f"let hot_rise_k = {self.hot_rise_k:.6g}", "print hot_rise_k"])


def simulate(setup, name, circuit, analysis, minutes=60, start=None):
    """Run circuit with its analysis, from the nominal operating point and with its self-heating.

    Every run starts from one definite state: the operating point of the same circuit without
    mismatch, after its dtemp passes. The run holds every node at that solution (.ic), solves
    its devices' inner nodes around it, and releases the nodes as its transient starts; a
    mismatch sample then settles to its own state, its fast nodes in the first nanoseconds and
    its bias nodes more slowly. As .nodeset, the same solution only guided ngspice's own operating point, which
    stopped in some samples at every solver setting tried, and never in the same ones. The run
    takes the nominal dtemps too. A caller that runs one circuit at several frequencies passes
    the start that it already has.
    """
    start = start or nominal_start(setup, name, circuit)
    deck = f"""* {name}
{_includes(setup['header'])}
{start.initial()}
{circuit}

.control
set num_threads=1
{start.alters()}
{analysis}
.endc
.end
"""
    return run(deck, name, minutes)


def nominal_start(setup, name, circuit):
    """Operating point of the circuit without mismatch after its self-heating passes."""
    header = setup["header"].read_text()
    nominal = re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\b", r"\1", header, flags=re.M | re.I)
    nominal = re.sub(r"^\.option\s+seed\s*=.*$", "", nominal, flags=re.M | re.I)
    folder = setup["folder"]
    (folder / f"{name}_nominal.spice").write_text(nominal)
    points = folder / f"{name}_nominal.txt"
    deck_name = f"{name}_nominal.sp"
    deck = f"""* {name}, nominal operating point
{_includes(folder / f"{name}_nominal.spice")}
{circuit}

.control
set num_threads=1
{selfheat.passes(deck_name)}
op
print all > {points.name}
.endc
.end
"""
    log = run(deck, f"{name}_nominal")
    if not points.is_file():
        raise SimulationError(f"{points.name}: the nominal operating point wrote nothing")
    values = re.findall(r"^(\S+) = (\S+)$", points.read_text(), re.M)
    nodes = [f"v({node})={value}" for node, value in values if "#" not in node and "(" not in node]
    if not nodes:
        raise SimulationError(f"{points.name}: no node voltages")
    for node in nodes:
        if not re.fullmatch(r"v\(\S+\)=[-+0-9.eE]+", node):
            raise SimulationError(f"{points.name}: unreadable node value {node!r}")
    try:
        dtemps = selfheat.rises(log.read_text())
    except netlist.NetlistError as problem:
        raise SimulationError(f"{log}: {problem}") from None
    return Start(nodes, dtemps, max(dtemps.values()))


def _includes(header):
    """Models, netlists and options."""
    return f""".include {header}
.include {os.environ.get("SIGNOFF_NETLIST", "")}
.include {ROOT}/cells/lawdiv.spice
.include {STDCELLS}
.options method=gear reltol=1e-4 rshunt=1e8 itl1=400 itl2=200"""


def _loads():
    """The clock pins of the counter's four flip-flops on div_out and of the self-test logic on tclk_out, and the LO ports on the quadrature outputs.

    Each pin is its capacitance in the kit's typical Liberty (3.0 fF rising). A simulated flip-flop
    costs 34 PSP evaluations at every iteration; the converter's block bench drives four of them.
    """
    return """cpins div_out 0 12f
cwire div_out 0 20f
ctpin tclk_out 0 3f
ctwire tclk_out 0 20f
rlo_i i_p i_n 100
clo_ip i_p 0 50f
clo_in i_n 0 50f
rlo_q q_p q_n 100
clo_qp q_p 0 50f
clo_qn q_n 0 50f"""


def measures(log, names):
    """name = value lines of a log, each one required."""
    text = pathlib.Path(log).read_text()
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise SimulationError(f"{log}: no {name} printed")
        found[name] = float(match.group(1))
    return found


def command(main, name, *errors):
    """Run a command bench's main, turning any failure into a message and exit code 1.

    The CPU time of its ngspice runs is printed as a figure of the bench.
    """
    try:
        main()
    except (SimulationError, OSError, ValueError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


def run(deck_text, name, minutes=60):
    """Write and run one deck in the bench folder; raise on any ngspice error.

    The runs go at the bench's niceness: a search sets SEARCH_NICENESS before it starts.
    """
    setup_folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    deck = setup_folder / f"{name}.sp"
    log = setup_folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["nice", "-n", str(niceness), "ngspice", "-b", str(deck)], cwd=setup_folder,
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name}: ngspice ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).split("\n")
                if re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small|op failed", line, re.I)]
    if done.returncode != 0 or problems:
        first = problems[0].strip() if problems else f"exit code {done.returncode}"
        raise SimulationError(f"{deck.name}: {first}; see {log}")
    return log
