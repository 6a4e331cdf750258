import pathlib

import pytest

from lawdiv import chain

EXTRACTED = """.subckt core vcc gnd vbn
X14 xin_tail vbn gnd gnd sg13_hv_nmos w=0.0003 ng=60 ad=5.7e-11 as=5.85e-11 pd=0.0003228 ps=0.0003334 l=0.5u
X32 gnd vbn xmil_tail gnd sg13_hv_nmos w=0.0002 ng=40 ad=4e-11 as=3.8e-11 pd=0.0002 ps=0.0002 l=0.5u
X58 xmil_tail xmil_de2b gnd rppd l=0.5u w=4u b=0
.ends core
.subckt latch d q vbn
xtail tail vbn gnd gnd sg13_hv_nmos w=40u l=0.5u ng=8
.ends latch
"""

SCHEMATIC = """.subckt latch d q vbn
xtail tail vbn gnd gnd sg13_hv_nmos w=40u l=0.5u ng=8
.ends latch
.subckt miller rf out vbn
xmt tail vbn gnd gnd sg13_hv_nmos w=200u l=0.5u ng=40 ad=35p as=35p pd=116u ps=116u
.ends miller
"""


def weakened(tmp_path, text, scale, monkeypatch):
    source = tmp_path / "cells.spice"
    source.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(source))
    setup = {"netlist": source, "folder": tmp_path}
    chain.weakened_tail(setup, scale)
    assert setup["netlist"] == tmp_path / "weakened_tail.spice"
    return setup["netlist"].read_text()


def test_extracted_tail_loses_its_share_of_fingers(tmp_path, monkeypatch):
    text = weakened(tmp_path, EXTRACTED, 0.9, monkeypatch)
    tail = next(line for line in text.splitlines() if line.startswith("X32"))
    assert "ng=36" in tail and "w=0.00018" in tail and "ad=3.6e-11" in tail and "as=3.42e-11" in tail
    assert "X14 xin_tail vbn gnd gnd sg13_hv_nmos w=0.0003 ng=60" in text
    assert "xtail tail vbn gnd gnd sg13_hv_nmos w=40u l=0.5u ng=8" in text


def test_schematic_tail_inside_the_miller_only(tmp_path, monkeypatch):
    text = weakened(tmp_path, SCHEMATIC, 0.5, monkeypatch)
    assert "xmt tail vbn gnd gnd sg13_hv_nmos w=0.0001 l=0.5u ng=20 ad=1.75e-11" in text
    assert "xtail tail vbn gnd gnd sg13_hv_nmos w=40u l=0.5u ng=8" in text


@pytest.mark.parametrize("text", [EXTRACTED.replace("X32", "* X32"), EXTRACTED + EXTRACTED.split("\n")[2] + "\n"])
def test_no_tail_or_two_tails_fail(tmp_path, monkeypatch, text):
    with pytest.raises(chain.SimulationError, match="Miller tail sinks"):
        weakened(tmp_path, text, 0.9, monkeypatch)


def test_fingers_that_do_not_scale_fail(tmp_path, monkeypatch):
    with pytest.raises(chain.SimulationError, match="cannot be scaled"):
        weakened(tmp_path, EXTRACTED, 0.33, monkeypatch)
