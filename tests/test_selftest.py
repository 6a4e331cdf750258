import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "selftest.sv"
BENCH = ROOT / "tests" / "cases" / "selftest" / "selftest_tb.sv"
RESULT = re.compile(r"^selftest done=(\d) pass=(\d) count=(\d+) unknown=(\d+) high_without_test=(\d+)$", re.M)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed, so the self-test logic cannot be checked"
    assert shutil.which("vvp"), "vvp is not installed, so the self-test logic cannot be checked"
    image = tmp_path_factory.mktemp("selftest") / "selftest.vvp"
    build = subprocess.run([iverilog, "-g2012", "-o", str(image), str(RTL), str(BENCH)], capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stderr
    return image


def simulate(image, *arguments):
    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    found = RESULT.findall(run.stdout)
    assert len(found) == 1, f"the testbench printed no result line:\n{run.stdout}{run.stderr}"
    done, passed, count, unknown, high = map(int, found[0])
    return {"done": done, "pass": passed, "count": count, "unknown": unknown, "high_without_test": high}


# healthy chain
def test_divide_by_8_passes(compiled):
    result = simulate(compiled, "+divide=8")
    assert result["done"] == 1 and result["pass"] == 1
    assert result["count"] == 16


# broken chains
@pytest.mark.parametrize("arguments, count", [
    (["+divide=0"], 0),
    (["+divide=7"], 19),
    (["+divide=9"], 14),
    (["+free"], 63),
])
def test_wrong_chain_fails(compiled, arguments, count):
    result = simulate(compiled, *arguments)
    assert result["done"] == 1 and result["pass"] == 0
    assert result["count"] == count


# normal mode
def test_test_en_low_holds_outputs_low(compiled):
    result = simulate(compiled, "+test_en_low")
    assert result["done"] == 0 and result["pass"] == 0
    assert result["high_without_test"] == 0


# reset
@pytest.mark.parametrize("arguments", [["+divide=8"], ["+divide=0"], ["+free"], ["+test_en_low"]])
def test_outputs_known_after_reset(compiled, arguments):
    assert simulate(compiled, *arguments)["unknown"] == 0
