"""Self-test logic through the stock OpenROAD flow: slack at each corner, routing violations and size."""

import json
import math
import os
import pathlib
import re
import resource
import signal
import subprocess
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "flow" / "run.sh"
STAGE = pathlib.PurePath("ihp-sg13g2", "selftest", "base")
CORNERS = ("slow", "fast")
MINUTES = 20

# The per-corner paths carry four decimals and the flow's own worst slack six digits, so the two
# must agree to a picosecond or the per-corner report has missed a path.
AGREEMENT_NS = 1e-3

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
CORNER = re.compile(r"^Corner: (\S+)$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$")
UNROUTED = re.compile(r"^\[WARNING ODB-0232\] Net \S+ is not routed\.$")
ROUTED = re.compile(r"^design is routed: ([01])$")
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox = |comment:)")

CHECKS = {"max": "setup", "min": "hold"}
METRICS = {
    "cell_count": "finish__design__instance__count__stdcell",
    "core_area_um2": "finish__design__core__area",
    "flow_setup_ns": "finish__timing__setup__ws",
    "flow_hold_ns": "finish__timing__hold__ws",
    "flow_errors": "finish__flow__errors__count",
}


class FlowError(ValueError):
    """A flow run or a report that gives no figures."""


def final_checks(text, name="6_final_checks.rpt"):
    """Worst slack for each corner and check, antenna nets and open nets from the final checks report."""
    worst = {}
    path = None
    antenna_nets, antenna_pins, routed = [], [], []
    unrouted = 0

    def close(path):
        if path is None:
            return
        if set(path) != {"type", "corner", "slack"}:
            raise FlowError(f"{name}: a path without {', '.join(sorted({'type', 'corner', 'slack'} - set(path)))}")
        if path["corner"] not in CORNERS:
            raise FlowError(f"{name}: unknown corner {path['corner']}")
        key = (path["corner"], CHECKS[path["type"]])
        worst[key] = min(worst.get(key, math.inf), path["slack"])

    for number, line in enumerate(text.splitlines(), 1):
        where = f"{name}:{number}"
        if line.startswith("Startpoint:"):
            close(path)
            path = {}
        elif line.startswith("Path Type:") or line.startswith("Corner:") or "slack (" in line:
            match = PATH_TYPE.match(line) or CORNER.match(line) or SLACK.match(line)
            if match is None or path is None:
                raise FlowError(f"{where}: unread line {line.strip()!r}")
            field = {PATH_TYPE: "type", CORNER: "corner", SLACK: "slack"}[match.re]
            if field in path:
                raise FlowError(f"{where}: a second {field} in one path")
            if field == "slack":
                value = float(match.group(1))
                if (value < 0) != (match.group(2) == "VIOLATED"):
                    raise FlowError(f"{where}: slack {value} marked {match.group(2)}")
                path[field] = value
            else:
                path[field] = match.group(1)
        elif line.startswith("[") or line.startswith("design is routed"):
            close(path)
            path = None
            for pattern, found in ((ANTENNA_NETS, antenna_nets), (ANTENNA_PINS, antenna_pins), (ROUTED, routed)):
                match = pattern.match(line)
                if match:
                    found.append(int(match.group(1)))
                    break
            else:
                if not UNROUTED.match(line):
                    raise FlowError(f"{where}: unread line {line.strip()!r}")
                unrouted += 1
    close(path)

    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS.values() if (corner, check) not in worst]
    if missing:
        raise FlowError(f"{name}: no paths for {', '.join(missing)}")
    for label, found in (("antenna net count", antenna_nets), ("antenna pin count", antenna_pins),
                         ("routing status", routed)):
        if len(found) != 1:
            raise FlowError(f"{name}: {len(found)} lines of {label}, one expected")
    if (routed[0] == 1) != (unrouted == 0):
        raise FlowError(f"{name}: routing status {routed[0]} with {unrouted} open nets listed")
    return {"slack": worst, "antenna_violations": antenna_nets[0], "unrouted_nets": unrouted}


def drc_count(text, name="5_route_drc.rpt"):
    """Violations listed in the detailed router's DRC report; an empty report has none."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type: "):
            count += 1
        elif not (count and DRC_DETAIL.match(line)):
            raise FlowError(f"{name}:{number}: unread line {line.strip()!r}")
    return count


def design_metrics(text, name="6_report.json"):
    """Cell count, core area, the flow's own worst slacks and its error count from the final metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name}: {error}") from None
    found = {}
    for figure, key in METRICS.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise FlowError(f"{name}: no number under {key}")
        found[figure] = value
    return found


def read_results(work):
    """Every figure of one finished flow run under the folder given to flow/run.sh."""
    files = {
        "checks": work / "reports" / STAGE / "6_final_checks.rpt",
        "drc": work / "reports" / STAGE / "5_route_drc.rpt",
        "metrics": work / "logs" / STAGE / "6_report.json",
        "gds": work / "results" / STAGE / "6_final.gds",
    }
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise FlowError(f"missing {', '.join(missing)}")
    if files["gds"].stat().st_size == 0:
        raise FlowError(f"{files['gds']} is empty")

    checks = final_checks(files["checks"].read_text(), files["checks"].name)
    drc = drc_count(files["drc"].read_text(), files["drc"].name)
    metrics = design_metrics(files["metrics"].read_text(), files["metrics"].name)
    if metrics["flow_errors"] != 0:
        raise FlowError(f"the final report step logged {metrics['flow_errors']} errors")

    figures = {}
    for check in CHECKS.values():
        per_corner = {corner: checks["slack"][(corner, check)] for corner in CORNERS}
        figures[f"{check}_slack_ns"] = min(per_corner.values())
        if abs(figures[f"{check}_slack_ns"] - metrics[f"flow_{check}_ns"]) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {figures[f'{check}_slack_ns']} ns over the corners, "
                            f"but {metrics[f'flow_{check}_ns']} ns in the flow's own metrics")
        for corner, slack in per_corner.items():
            figures[f"{check}_slack_{corner}_ns"] = slack
    figures["violations"] = drc + checks["antenna_violations"] + checks["unrouted_nets"]
    figures["drc_violations"] = drc
    figures["antenna_violations"] = checks["antenna_violations"]
    figures["unrouted_nets"] = checks["unrouted_nets"]
    figures["cell_count"] = metrics["cell_count"]
    figures["core_area_um2"] = metrics["core_area_um2"]
    return figures


def run_flow(work, log, minutes=MINUTES):
    """flow/run.sh into an empty work folder, its output to log; stopped after the limit."""
    if work.exists() and any(work.iterdir()):
        raise FlowError(f"{work} already holds a run, and the flow would take up its old results")
    with open(log, "w") as output:
        process = subprocess.Popen(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"the flow ran past {minutes} minutes; see {log}") from None
    if code != 0:
        tail = log.read_text().splitlines()[-5:]
        raise FlowError(f"the flow stopped with exit code {code}; see {log}\n" + "\n".join(tail))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="lawdiv-flow-"))
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    start = time.monotonic()
    run_flow(work, folder / "flow.log")
    figures = read_results(work)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.2f}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    print(f"layout: {work / 'results' / STAGE / '6_final.gds'}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
