"""Whole-chain ngspice decks for the command benches, run at the corner that signoff sets."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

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


def source_peak(pin_dbm):
    """Open-circuit peak of the 100 ohm differential source for an available power."""
    return math.sqrt(8 * 100 * 10 ** (pin_dbm / 10) * 1e-3)


def normal_deck(setup, fin, pin_dbm, tstop, saves, wave):
    """The chain in normal mode, with the same start kick as the div16 deck."""
    vpeak = source_peak(pin_dbm)
    return f"""* lawdiv chain at {fin / 1e9:.3f} GHz, {pin_dbm:g} dBm
{_preamble(setup, 0)}
vsp src_p 0 dc 0 sin(0 {vpeak / 2} {fin} 0)
vsn src_n 0 dc 0 sin(0 {-vpeak / 2} {fin} 0)
rsp src_p blk_p 50
rsn src_n blk_n 50
cbp blk_p rf_p 100p
cbn blk_n rf_n 100p
rtp tclk_p tidle 50
rtn tclk_n tidle 50
ctidle tidle 0 100p
xchip vcc vddl 0 rf_p rf_n tclk_p tclk_n test_en div_out tclk_out lawdiv selfheat=0
{_loads()}
ikickp 0 xchip.xmil.lo_p pulse(0 60u 0 10p 10p 50p 1)
ikickn xchip.xmil.lo_n 0 pulse(0 60u 0 10p 10p 50p 1)

.control
set num_threads=1
save {' '.join(saves)}
tran 0.5p {tstop} 0 1p
wrdata {wave} {' '.join(saves)}
.endc
.end
"""


def test_deck(setup, tstop, saves, wave):
    """The chain in test mode: no RF, 200 MHz tester clock, 0.4 V peak differential, 150 ps edges."""
    high, low = setup["vdd"] - 0.05, setup["vdd"] - 0.25
    return f"""* lawdiv chain in test mode
{_preamble(setup, setup['vddl'])}
rsp rf_p vqin 50
rsn rf_n vqin 50
cqin vqin 0 100p
vtp tsrc_p 0 pulse({low} {high} 1n 150p 150p 2.35n 5n)
vtn tsrc_n 0 pulse({high} {low} 1n 150p 150p 2.35n 5n)
ctp tsrc_p tblk_p 100p
ctn tsrc_n tblk_n 100p
rtp tblk_p tclk_p 50
rtn tblk_n tclk_n 50
xchip vcc vddl 0 rf_p rf_n tclk_p tclk_n test_en div_out tclk_out lawdiv selfheat=0
{_loads()}
.control
set num_threads=1
save {' '.join(saves)}
tran 2p {tstop} 0 2p
wrdata {wave} {' '.join(saves)}
.endc
.end
"""


def _preamble(setup, test_en):
    """Models, netlists, options and supplies, with test_en held at the given level."""
    return f""".include {setup['header']}
.include {setup['netlist']}
.include {ROOT}/cells/lawdiv.spice
.include {STDCELLS}
.options method=gear reltol=1e-4 rshunt=1e8 itl1=400 itl2=200

vcc vcc 0 {setup['vdd']}
vddl vddl 0 {setup['vddl']}
vten test_en 0 {test_en}"""


def _loads():
    lines = [f"xload{k} q{k} qn{k} div_out vddl vddl vddl 0 sg13g2_dfrbp_1" for k in range(1, 5)]
    lines += ["xtload tq tqn tclk_out vddl vddl vddl 0 sg13g2_dfrbp_1", "cwire div_out 0 20f", "ctwire tclk_out 0 20f"]
    return "\n".join(lines)


def command(main, name, *errors):
    """Run a command bench's main, turning any failure into a message and exit code 1."""
    try:
        main()
    except (SimulationError, OSError, ValueError, *errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def run(deck_text, name, minutes=30):
    """Write and run one deck in the bench folder; raise on any ngspice error."""
    setup_folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    deck = setup_folder / f"{name}.sp"
    log = setup_folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=setup_folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name}: ngspice ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).split("\n")
                if re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small|op failed", line, re.I)]
    if done.returncode != 0 or problems:
        first = problems[0].strip() if problems else f"exit code {done.returncode}"
        raise SimulationError(f"{deck.name}: {first}; see {log}")
    return log
