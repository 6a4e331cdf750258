import pytest

from lawdiv import extracted

NETLIST = """* core, extracted by Magic
.subckt core vcc gnd rf_p out_p
X0 gnd vbn fb gnd sg13_hv_nmos w=5u l=0.5u
X1 col rf_p tail gnd npn13g2 nx=1
X2 vcc col out_p gnd npn13G2 nx=2
.ends
"""


def test_every_npn13g2_gets_the_switch_and_nothing_else_changes():
    text, count = extracted.with_selfheat(NETLIST)
    assert count == 2
    lines = text.split("\n")
    assert lines[1] == ".subckt core vcc gnd rf_p out_p selfheat=1"
    assert lines[2] == "X0 gnd vbn fb gnd sg13_hv_nmos w=5u l=0.5u"
    assert lines[3].endswith("nx=1 selft={selfheat}")
    assert lines[4].endswith("nx=2 selft={selfheat}")


def test_netlist_without_the_cell_fails():
    with pytest.raises(extracted.ExtractedError):
        extracted.with_selfheat(NETLIST.replace("core", "other"))


def test_netlist_without_hbts_fails():
    with pytest.raises(extracted.ExtractedError):
        extracted.with_selfheat(NETLIST.replace("npn13g2", "rppd").replace("npn13G2", "rppd"))


def test_second_pass_fails():
    text, _ = extracted.with_selfheat(NETLIST)
    with pytest.raises(extracted.ExtractedError):
        extracted.with_selfheat(text)


def test_missing_file_fails(tmp_path):
    assert extracted.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
