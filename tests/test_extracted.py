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


FINGERS = """.subckt core vcc gnd vbn out
X0 gnd vbn tail gnd sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X1 tail vbn gnd gnd sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X2 out vbn gnd gnd sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X3 gnd vbn tail gnd sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X4 vcc out tail gnd npn13G2 nx=1
.ends
"""


def test_parallel_fingers_merge_with_their_junctions_on_each_side():
    text, merged = extracted.merged_fingers(FINGERS)
    assert merged == 1
    lines = text.split("\n")
    assert len(lines) == len(FINGERS.split("\n")) - 1
    first = lines[1].split()
    assert first[:6] == ["X0", "gnd", "vbn", "tail", "gnd", "sg13_hv_nmos"]
    values = dict(word.split("=") for word in first[6:])
    assert float(values["w"]) == pytest.approx(10e-6)
    assert values["ng"] == "2"
    # X1 has its 1.7p drain on tail, X0 its 0.95p source there
    assert float(values["as"]) == pytest.approx(2.65e-12)
    assert float(values["ad"]) == pytest.approx(1.9e-12)
    assert float(values["ps"]) == pytest.approx(16.06e-6)
    assert values["l"] == "0.5u"


def test_fingers_on_other_nets_or_lengths_stay_apart():
    text, _ = extracted.merged_fingers(FINGERS)
    assert "X2 out vbn gnd gnd sg13_hv_nmos" in text
    assert "X3 gnd vbn tail gnd sg13_hv_nmos" in text
    assert "X4 vcc out tail gnd npn13G2 nx=1" in text


def test_finger_that_has_a_finger_count_already_fails():
    with pytest.raises(extracted.ExtractedError):
        extracted.merged_fingers(FINGERS.replace("w=5u l=1u", "w=5u l=1u ng=2"))
