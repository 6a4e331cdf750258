import pathlib

import pytest

from lawdiv import netlist, selfheat

CASES = pathlib.Path(__file__).parent / "cases" / "selfheat"


def test_thermal_resistance_of_the_kit_card():
    assert selfheat.thermal_resistance(1) == pytest.approx(11.35e3, rel=1e-3)
    assert selfheat.thermal_resistance(4) == pytest.approx(3.26e3)
    assert selfheat.thermal_resistance(2) < selfheat.thermal_resistance(1) / 1.8


def test_devices_with_their_own_sizes():
    devices = dict(selfheat.hbts(CASES / "deck.sp"))
    assert set(devices) == {
        "q.xstage.xmaster.xpair_p.qnpn13g2", "q.xstage.xmaster.xpair_n.qnpn13g2",
        "q.xstage.xslave.xpair_p.qnpn13g2", "q.xstage.xslave.xpair_n.qnpn13g2",
        "q.xstage.xfollow.qnpn13g2", "q.xlone.qnpn13g2"}
    # tail=23 reaches the master only, so it has two emitters and the slave one
    assert devices["q.xstage.xmaster.xpair_p.qnpn13g2"] == pytest.approx(selfheat.thermal_resistance(2))
    assert devices["q.xstage.xslave.xpair_p.qnpn13g2"] == pytest.approx(selfheat.thermal_resistance(1))
    assert devices["q.xlone.qnpn13g2"] == pytest.approx(selfheat.thermal_resistance(4))


def test_control_file_lists_names_and_values_in_the_same_order():
    text = selfheat.control_file([("q.a.qnpn13g2", 11351.6), ("q.b.qnpn13g2", 6083.4)])
    assert "set hbts = ( q.a.qnpn13g2 q.b.qnpn13g2 )" in text
    assert "set hbt_rth = ( 11351.6 6083.4 )" in text


def test_deck_without_devices_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("* nothing\nr1 a 0 1k\n.end\n")
    with pytest.raises(netlist.NetlistError):
        selfheat.hbts(deck)


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* missing cells\n.include nowhere.spice\nx1 a b c 0 npn13G2\n.end\n")
    with pytest.raises(netlist.NetlistError):
        selfheat.hbts(deck)


def test_unreadable_size_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* bad size\nx1 a b c 0 npn13G2 Nx={unknown*2}\n.end\n")
    with pytest.raises(netlist.NetlistError):
        selfheat.hbts(deck)


def test_command_line_writes_the_list(tmp_path):
    out = tmp_path / "hbts.ngspice"
    assert selfheat.main([str(CASES / "deck.sp"), str(out)]) == 0
    assert out.read_text().count("qnpn13g2") == 6
    assert selfheat.main([str(tmp_path / "none.sp"), str(out)]) == 1


def test_size_from_a_top_level_parameter(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* sized at the top\n.param fingers=2 odd='agauss(1, 0.1, 1)'\n"
                    "x1 a b c 0 npn13G2 Nx={fingers}\n.end\n")
    assert selfheat.hbts(deck) == [("q.x1.qnpn13g2", pytest.approx(selfheat.thermal_resistance(2)))]


def test_rises_from_the_last_pass():
    log = "\n".join([
        "dtemp q.a.qnpn13g2 20.5", "dtemp q.b.qnpn13g2 3.25",
        "hot_rise_k = 20.5",
        "dtemp q.a.qnpn13g2 22.0", "dtemp q.b.qnpn13g2 3.5"])
    assert selfheat.rises(log) == {"q.a.qnpn13g2": 22.0, "q.b.qnpn13g2": 3.5}


def test_log_without_rises_fails():
    with pytest.raises(netlist.NetlistError):
        selfheat.rises("hot_rise_k = 20.5\n")


def test_unreadable_or_absurd_rise_fails():
    with pytest.raises(netlist.NetlistError):
        selfheat.rises("dtemp q.a.qnpn13g2 nan\n")
    with pytest.raises(netlist.NetlistError):
        selfheat.rises("dtemp q.a.qnpn13g2 -4.0\n")
    with pytest.raises(netlist.NetlistError):
        selfheat.rises("dtemp q.a.qnpn13g2 2.5e+03\n")
