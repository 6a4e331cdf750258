"""npn13G2 devices of a deck, for the self-heating passes that set each one's dtemp from its own dissipation.

The kit's card gives each npn13G2 a thermal resistance of 3.26e3 (4/Nx)^0.9 K/W.
The deck runs op, sets dtemp = rth * power on every device, and repeats a
fixed number of times before its transient. This module writes the list of
devices and their rth as ngspice list variables.
"""

import argparse
import pathlib
import re
import sys

from . import netlist

ROOT = pathlib.Path(__file__).resolve().parents[2]

RTH_UNIT = 3.26e3
MODEL = "npn13g2"
PASSES = 3


def thermal_resistance(nx):
    """K/W of one npn13G2 of nx emitters, as the kit's card sets it."""
    if nx <= 0:
        raise netlist.NetlistError(f"Nx = {nx:g} is not a device size")
    return RTH_UNIT * (4 / nx) ** 0.9


def hbts(deck):
    """(ngspice device name, rth in K/W) for every npn13G2 that the deck instantiates."""
    cells = netlist.read([deck], follow_includes=True, top=True)
    found = []
    for path, params in netlist.parametrised(cells, netlist.TOP, MODEL):
        found.append((f"q.{path}.qnpn13g2", thermal_resistance(params.get("nx", 1.0))))
    if not found:
        raise netlist.NetlistError(f"{deck}: no npn13G2 instance found")
    return found


def control_file(devices):
    names = " ".join(name for name, _ in devices)
    values = " ".join(f"{rth:.1f}" for _, rth in devices)
    return ("* npn13G2 devices and thermal resistances, written by python3 -m lawdiv.selfheat\n"
            ".control\n"
            f"set hbts = ( {names} )\n"
            f"set hbt_rth = ( {values} )\n"
            ".endc\n"
            ".end\n")


def passes(deck_name, count=PASSES):
    """Control lines that list the devices and run the dtemp passes, as the plain decks have them."""
    listing = deck_name.rsplit(".", 1)[0] + "_hbts.ngspice"
    return f"""shell PYTHONPATH={ROOT}/src python3 -m lawdiv.selfheat {deck_name} {listing}
source {listing}
setcirc 2
repeat {count}
  op
  let hot_rise_k = 0
  let index = 0
  foreach device $hbts
    let index = index + 1
    let rise = $hbt_rth[$&index] * @{{$device}}[p]
    alter @{{$device}}[dtemp] = $&rise
    echo "dtemp $device $&rise"
    if rise > hot_rise_k
      let hot_rise_k = rise
    end
  end
end
print hot_rise_k"""


def rises(log):
    """dtemp of every device from the last of the passes that a log holds."""
    found = {}
    for device, value in re.findall(r"^dtemp (\S+) (\S+)\s*$", log, re.M):
        try:
            found[device] = float(value)
        except ValueError:
            raise netlist.NetlistError(f"unreadable dtemp {value!r} of {device}") from None
    if not found:
        raise netlist.NetlistError("the log holds no dtemp of any device")
    bad = [device for device, rise in found.items() if not 0 <= rise < 200]
    if bad:
        raise netlist.NetlistError(f"dtemp out of range on {', '.join(bad[:3])}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lawdiv.selfheat", description=__doc__)
    parser.add_argument("deck", help="the deck as ngspice runs it; its .include lines are followed")
    parser.add_argument("out", help="control file to write")
    options = parser.parse_args(argv)
    try:
        devices = hbts(pathlib.Path(options.deck))
    except netlist.NetlistError as problem:
        print(f"selfheat: {problem}", file=sys.stderr)
        return 1
    pathlib.Path(options.out).write_text(control_file(devices))
    print(f"selfheat: {len(devices)} npn13G2 devices listed in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
