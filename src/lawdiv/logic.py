"""Self-test logic in Icarus: the self-checking testbench around the model, then the reset test."""

import os
import pathlib
import re
import resource
import sys
import tempfile

from . import model_sim
from .model_sim import ModelError

ROOT = model_sim.ROOT
SELFTEST = ROOT / "rtl" / "selftest.sv"
LOGIC_BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "reset_tb.sv"


def figure(text, name):
    """The count printed once as 'name = N'; raise when it is missing, repeated or garbled."""
    values = []
    for line in text.splitlines():
        if line.split("=")[0].strip() != name:
            continue
        match = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if match is None:
            raise ModelError(f"unreadable line: {line!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise ModelError(f"{name} printed {len(values)} times, not once")
    return values[0]


def bench(folder, name, sources, figure_name):
    """Compile and run one testbench; echo its report lines and return its figure."""
    image = folder / f"{name}.vvp"
    model_sim.compile_sources(sources, image)
    output = model_sim.simulate(image)
    (folder / f"{name}.log").write_text(output)
    value = figure(output, figure_name)
    for line in output.splitlines():
        if line.strip() and "$finish" not in line and not line.startswith(figure_name):
            print(line)
    return value


def run(folder):
    failures = bench(folder, "logic_tb", [SELFTEST, *model_sim.model_sources(), LOGIC_BENCH], "failures")
    unknown = bench(folder, "reset_tb", [SELFTEST, RESET_BENCH], "unknown_outputs")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            run(pathlib.Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as folder:
                run(pathlib.Path(folder))
    except (ModelError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()
