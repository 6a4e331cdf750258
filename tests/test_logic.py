import pytest

from lawdiv import logic
from lawdiv.model_sim import ModelError

GOOD = """healthy            expected pass   seen pass         count 16  pass
divide_by_9        expected fail   seen fail         count 14  pass
failures = 0
"""


def test_figure_read():
    assert logic.figure(GOOD, "failures") == 0
    assert logic.figure("stopped  samples 224 unknown 3\nunknown_outputs = 12\n", "unknown_outputs") == 12


@pytest.mark.parametrize("text", [
    GOOD.replace("failures = 0\n", ""),
    GOOD.replace("failures = 0", "failures = x"),
    GOOD.replace("failures = 0", "failures = -1"),
    GOOD.replace("failures = 0", "failures = 0 of 9"),
    GOOD + "failures = 0\n",
])
def test_bad_figure_fails(text):
    with pytest.raises(ModelError):
        logic.figure(text, "failures")


def test_other_figure_not_taken():
    with pytest.raises(ModelError):
        logic.figure(GOOD, "unknown_outputs")
