import dataclasses
import json
import pathlib

import pytest

from lawdiv import netlist, wiring

CASES = pathlib.Path(__file__).parent / "cases" / "wiring"

# high corner at 27 C, as the excerpts give it
M1, M2, M3 = 0.135, 0.103, 0.103
VIA1, VIA2, TOPVIA1 = 20.0, 20.0, 4.0


@pytest.fixture
def kit():
    return wiring.kit_values(27.0, CASES / "extract.tech", CASES / "tech.lef")


def net_of(name, kit, net=None):
    graph = wiring.read_wiring(CASES / name, kit)
    return graph.nets[net] if net else next(iter(graph.nets.values()))


# kit files

def test_high_corner_section_gives_every_metal_and_via():
    sheet, cut = wiring.high_corner_resistances(CASES / "extract.tech")
    assert sheet == pytest.approx({"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103,
                                   "Metal5": 0.103, "TopMetal1": 0.021, "TopMetal2": 0.015})
    assert cut == pytest.approx({"Via1": 20, "Via2": 20, "Via3": 20, "Via4": 20, "TopVia1": 4, "TopVia2": 2.2})


@pytest.mark.parametrize("name", ["extract_garbled.tech", "extract_no_high.tech", "extract_no_topvia2.tech", "none.tech"])
def test_extraction_rules_that_cannot_be_read_fail(name):
    with pytest.raises(wiring.WiringError):
        wiring.high_corner_resistances(CASES / name)


def test_lef_limits_of_every_layer_and_none_from_via_definitions():
    limits = wiring.current_limits(CASES / "tech.lef")
    assert limits == pytest.approx({"Metal1": 1, "Metal2": 2, "Metal3": 2, "Metal4": 2, "Metal5": 2, "TopMetal1": 15,
                                    "TopMetal2": 16, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
                                    "TopVia1": 1.4, "TopVia2": 10})
    assert "Cont" not in limits


@pytest.mark.parametrize("name", ["tech_garbled.lef", "tech_no_topvia2.lef", "none.lef"])
def test_lef_that_cannot_be_read_fails(name):
    with pytest.raises(wiring.WiringError):
        wiring.current_limits(CASES / name)


def test_metals_follow_the_temperature_and_vias_do_not():
    hot = wiring.kit_values(125.0, CASES / "extract.tech", CASES / "tech.lef")
    cold = wiring.kit_values(-40.0, CASES / "extract.tech", CASES / "tech.lef")
    assert hot.sheet["Metal2"] == pytest.approx(0.103 * (1 + 3500e-6 * 98))
    assert hot.sheet["TopMetal2"] == pytest.approx(0.015 * (1 + 3800e-6 * 98))
    assert cold.sheet["Metal1"] == pytest.approx(0.135 * (1 - 3400e-6 * 67))
    assert hot.cut == cold.cut
    assert hot.cut["Via1"] == 20


@pytest.mark.skipif(not (wiring.EXTRACTION_RULES.is_file() and wiring.TECH_LEF.is_file()),
                    reason="the IHP SG13G2 kit is not under $PDK_ROOT")
def test_the_kit_files_on_this_machine():
    kit = wiring.kit_values(27.0)
    assert kit.sheet == pytest.approx({"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103,
                                       "Metal5": 0.103, "TopMetal1": 0.021, "TopMetal2": 0.015})
    assert kit.cut == pytest.approx({"Via1": 20, "Via2": 20, "Via3": 20, "Via4": 20, "TopVia1": 4, "TopVia2": 2.2})
    assert kit.limit == pytest.approx({"Metal1": 1, "Metal2": 2, "Metal3": 2, "Metal4": 2, "Metal5": 2, "TopMetal1": 15,
                                       "TopMetal2": 16, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
                                       "TopVia1": 1.4, "TopVia2": 10})


# known networks

def test_single_wire_drop_and_density(kit):
    net = net_of("single_wire.json", kit)
    solution = wiring.solve(net, {"load": -1e-3})
    assert solution.voltage["pin"] == 0
    assert solution.voltage["load"] == pytest.approx(-1e-3 * M2 * 10 / 0.5)
    (element, amps), = solution.flows
    assert amps == pytest.approx(1e-3)
    ratio = wiring.densities({"vcc": solution})["wire"][0]
    assert ratio == pytest.approx(1.0)


def test_via_array_shares_its_current_among_the_cuts(kit):
    net = net_of("via_array.json", kit)
    solution = wiring.solve(net, {"m1": -1e-3})
    assert solution.voltage["m1"] == pytest.approx(-1e-3 * VIA1 / 4)
    assert wiring.densities({"vcc": solution})["via"][0] == pytest.approx(1e-3 * 1e3 / 4 / 0.4)


def test_distributed_load_between_two_pins(kit):
    net = net_of("distributed.json", kit)
    current, segments = 9e-3, 10
    solution = wiring.solve(net, {f"w{k}": -current / 9 for k in range(1, 10)})
    total = M3 * 5 * segments
    # I R / 8 for a continuous load; nine loads on ten segments give N / (N - 1) more
    assert -solution.voltage["w5"] == pytest.approx(current * total / 8 * segments / (segments - 1), rel=1e-9)
    assert -solution.voltage["w5"] == pytest.approx(current * total / 8, rel=0.12)
    assert solution.voltage["w2"] == pytest.approx(solution.voltage["w8"])
    assert max(solution.voltage.values(), key=abs) == solution.voltage["w5"]


def test_ladder_series_resistance(kit):
    net = net_of("ladder.json", kit)
    ohms, load = wiring.series_resistance(net)
    assert ohms == pytest.approx(11 / 15 * M2 * 10)
    assert load == "xq2 b"


def test_two_point_resistance_of_a_wire_and_of_a_ladder(kit):
    assert wiring.two_point(net_of("single_wire.json", kit), "pin", "load") == pytest.approx(M2 * 10 / 0.5)
    assert wiring.two_point(net_of("ladder.json", kit), "b0", "a0") == pytest.approx(11 / 15 * M2 * 10)
    with pytest.raises(wiring.WiringError):
        wiring.two_point(net_of("ladder.json", kit), "b0", "nowhere")


def test_drivers_act_in_parallel_and_the_farthest_load_counts(kit):
    net = net_of("tiny.json", kit, "xf_mid")
    ohms, load = wiring.series_resistance(net)
    assert ohms == pytest.approx(M2 * 10 / 2)
    assert load == "xf.xre net"
    out = net_of("tiny.json", kit, "out")
    ohms, load = wiring.series_resistance(out)
    assert ohms == pytest.approx(VIA2 / 2 + M2 * 10)
    assert load.startswith("pin at")


def test_bias_terminal_is_left_out(kit):
    net = net_of("tiny.json", kit, "out")
    far = [t for t in net.terminals if t.device == "xf.xc1"]
    assert far
    near = dataclasses.replace(net, terminals=[dataclasses.replace(t, role="bias") if t.device == "xf.xc1" else t
                                               for t in net.terminals], pins=[])
    ohms, load = wiring.series_resistance(near)
    assert ohms == pytest.approx(M2 * 10)
    assert load == "xf.xre net"


def test_loop_net_without_a_driver_fails(kit):
    net = net_of("tiny.json", kit, "xf_mid")
    loads_only = dataclasses.replace(net, terminals=[dataclasses.replace(t, role="load") for t in net.terminals])
    with pytest.raises(wiring.WiringError, match="no terminal drives it"):
        wiring.series_resistance(loads_only)


def test_pinless_net_is_held_at_its_largest_injection(kit):
    net = net_of("ladder.json", kit)
    solution = wiring.solve(net, {"a0": 0.4e-3, "b0": -1e-3})
    assert solution.voltage["b0"] == 0
    assert solution.voltage["a0"] == pytest.approx(0.4e-3 * 11 / 15 * M2 * 10)
    assert solution.imbalance == pytest.approx(-0.6e-3)


# the small core

NETLIST = (CASES / "tiny_extracted.spice").read_text()
MEASURED = {
    ("x0", 0): -1.0e-3, ("x0", 1): 0.0, ("x0", 2): 1.0e-3, ("x0", 3): 0.0,
    ("x1", 0): -1.02e-3, ("x1", 1): 1.02e-3, ("x1", 2): 0.0,
    ("x2", 0): 0.49e-3, ("x2", 1): 0.01e-3, ("x2", 2): -0.50e-3, ("x2", 3): 0.0,
    ("x3", 0): 0.51e-3, ("x3", 1): 0.01e-3, ("x3", 2): -0.52e-3, ("x3", 3): 0.0,
    ("x4", 0): 0.0, ("x4", 1): 0.0,
}


@pytest.fixture
def schematic():
    return wiring.schematic_devices(CASES / "tiny_core.spice")


@pytest.fixture
def currents(schematic):
    return wiring.device_currents(schematic, wiring.extracted_devices(NETLIST), MEASURED)


def test_schematic_nets_are_flat_names(schematic):
    assert set(schematic) == {"xf.xq1", "xf.xq2", "xf.xre", "xf.xm1", "xf.xc1"}
    assert schematic["xf.xq1"].ports == {"c": "vcc", "b": "vbn", "e": "xf_mid", "bn": "gnd"}
    assert schematic["xf.xre"].ports == {"1": "xf_mid", "2": "out", "bn": "gnd"}


def test_the_real_schematic_reads():
    devices = wiring.schematic_devices()
    assert devices["xmil.xq3a"].ports == {"c": "out_n", "b": "xmil_lo_p", "e": "xmil_em_n", "bn": "gnd"}
    assert devices["xin.xmt"].ports == {"d": "xin_tail", "g": "vbn", "s": "gnd", "b": "gnd"}


def test_swapped_ends_map_by_net(currents):
    assert currents.amps[("xf.xm1", "d")] == pytest.approx(1.0e-3)
    assert currents.amps[("xf.xm1", "s")] == pytest.approx(-1.0e-3)
    assert currents.amps[("xf.xre", "1")] == pytest.approx(1.02e-3)
    assert currents.amps[("xf.xre", "2")] == pytest.approx(-1.02e-3)


def test_parallel_group_splits_equally_and_reports_its_spread(currents):
    assert currents.amps[("xf.xq1", "c")] == pytest.approx(0.5e-3)
    assert currents.amps[("xf.xq2", "e")] == pytest.approx(-0.51e-3)
    assert currents.spread == pytest.approx(0.02 / 0.51)
    assert "xf.xq1" in currents.spread_group and "terminal e" in currents.spread_group


def test_group_merged_into_one_extracted_device_is_split(schematic):
    drawn = [device for device in wiring.extracted_devices(NETLIST) if device.name != "x3"]
    currents = wiring.device_currents(schematic, drawn, MEASURED)
    assert currents.amps[("xf.xq1", "c")] == pytest.approx(0.245e-3)
    assert currents.amps[("xf.xq2", "c")] == pytest.approx(0.245e-3)


def test_unmatched_device_fails(schematic):
    drawn = wiring.extracted_devices((CASES / "tiny_unlabelled.spice").read_text())
    with pytest.raises(wiring.WiringError, match="do not match"):
        wiring.device_currents(schematic, drawn, MEASURED)


def test_capacitance_counts_coupling_in_full_on_both_nets():
    capacitance = wiring.net_capacitance(NETLIST)
    assert capacitance["out"] == pytest.approx(3e-15)
    assert capacitance["xf_mid"] == pytest.approx(4e-15)
    assert capacitance["gnd"] == pytest.approx(5e-15)


def test_sense_sources_on_every_terminal():
    text, sources = wiring.sensed_netlist(NETLIST)
    assert len(sources) == 4 + 3 + 4 + 4 + 2
    lines = text.split("\n")
    assert "vsense_x0_0 gnd sense_x0_0 0" in lines
    assert "vsense_x1_1 xf_mid sense_x1_1 0" in lines
    assert ("X2 sense_x2_0 sense_x2_1 sense_x2_2 sense_x2_3 npn13g2 nx=1 selft={selfheat}") in lines
    assert "Cw1 out xf_mid 1e-15" in lines
    assert lines[0].startswith("*")
    assert lines[1].startswith(".subckt core vcc gnd out vbn")
    assert ("x2", 2, "vsense_x2_2") in sources


def test_current_deck_measures_every_source_on_one_thread(tmp_path):
    setup = {"header": tmp_path / "header.spice", "netlist": CASES / "tiny_extracted.spice", "vdd": 3.63, "vddl": 1.26}
    _, sources = wiring.sensed_netlist(NETLIST)
    deck = wiring.current_deck(setup, tmp_path / "core_sensed.spice", sources, "wiring_core.sp")
    assert f".include {tmp_path / 'header.spice'}" in deck
    assert "set num_threads=1" in deck
    assert deck.count("meas tran i") == len(sources)
    assert "meas tran isense_x2_2 avg v.xcore.vsense_x2_2#branch from=3e-09 to=6e-09" in deck
    assert "vcc vcc 0 3.63" in deck


def test_current_deck_instances_fit_the_cells(tmp_path):
    setup = {"header": tmp_path / "header.spice", "netlist": CASES / "tiny_extracted.spice", "vdd": 3.3, "vddl": 1.2}
    deck = wiring.current_deck(setup, tmp_path / "core_sensed.spice", [], "wiring_core.sp")
    cells = netlist.read([wiring.ROOT / "cells" / f"{name}.spice" for name in ("bias", "mux", "div2", "core", "dcc")])
    instances = [line.split() for line in deck.split("\n") if line.startswith("x")]
    assert {words[0] for words in instances} == {"xbias", "xcore", "xmux", "xdiv1", "xdcc"}
    for words in instances:
        plain = [word for word in words[1:] if "=" not in word]
        assert len(plain) - 1 == len(cells[plain[-1]].ports), words[0]


@pytest.fixture
def tiny(kit):
    return wiring.read_wiring(CASES / "tiny.json", kit)


def tiny_figures(graph, schematic, currents, kit):
    return wiring.figures(graph, schematic, currents.amps, wiring.net_capacitance(NETLIST), kit)


def test_device_currents_leave_the_wiring_where_they_enter_a_device(tiny, schematic, currents):
    into = wiring.injections(tiny, schematic, currents.amps)
    assert into["vcc"] == pytest.approx({"v1": -1.0e-3})
    assert into["gnd"] == pytest.approx({"g1": 1.0e-3, "gl": 0.0})
    assert into["out"] == pytest.approx({"o1": 1.02e-3, "o2": -1.0e-3, "o3": 0.0})


def test_each_figure_says_how_it_was_found(tiny, schematic, currents, kit):
    lines = tiny_figures(tiny, schematic, currents, kit).lines
    notes = [line for line in lines if " = " not in line]
    assert any(line.startswith("vcc_drop_mv, solved network") for line in notes)
    assert any(line.startswith("via_ratio, solved network") and "gnd" in line and "TopVia1" in line for line in notes)
    assert any("tau_out_ps, upper bound" in line for line in notes)


def test_tiny_core_figures(tiny, schematic, currents, kit):
    result = tiny_figures(tiny, schematic, currents, kit)
    gnd_paths = M1 * 10 * (M1 * 10 + TOPVIA1) / (M1 * 10 + M1 * 10 + TOPVIA1)
    expected = {
        "vcc_drop_mv": 1e-3 * M3 * 20 / 2 * 1e3,
        "gnd_drop_mv": 1e-3 * gnd_paths * 1e3,
        "sink_ref_mv": 1e-3 * gnd_paths * 1e3,
        "wire_ratio": 1.0,
        "via_ratio": 1e-3 * M1 * 10 / (2 * M1 * 10 + TOPVIA1) * 1e3 / 1.4,
        "r_out_ohm": VIA2 / 2 + M2 * 10,
        "tau_out_ps": (VIA2 / 2 + M2 * 10) * 3e-15 * 1e12,
        "r_xf_mid_ohm": M2 * 10 / 2,
        "tau_xf_mid_ps": M2 * 10 / 2 * 4e-15 * 1e12,
        "loop_tau_ps": (VIA2 / 2 + M2 * 10) * 3e-15 * 1e12,
        "loop_r_ohm": VIA2 / 2 + M2 * 10,
    }
    assert result.values == pytest.approx(expected, rel=1e-6)
    printed = [line.split(" = ")[0] for line in result.lines if " = " in line]
    assert printed == list(expected)


def test_worst_is_found_in_either_order(tiny, schematic, currents, kit):
    forward = tiny_figures(tiny, schematic, currents, kit).values
    flipped = {}
    for name in reversed(list(tiny.nets)):
        net = tiny.nets[name]
        flipped[name] = dataclasses.replace(net, elements=net.elements[::-1], terminals=net.terminals[::-1], pins=net.pins[::-1])
    backward = tiny_figures(dataclasses.replace(tiny, nets=flipped), schematic, currents, kit).values
    assert backward == pytest.approx(forward, rel=1e-9)


def test_worst_drop_picks_the_larger_of_two_in_either_order(kit):
    net = net_of("distributed.json", kit)
    for order in (net.terminals, net.terminals[::-1]):
        solution = wiring.solve(dataclasses.replace(net, terminals=order), {"w1": -2e-3, "w9": -1e-3})
        volts, where = wiring.worst_drop(solution)
        assert volts == pytest.approx(abs(solution.voltage["w1"]))
        assert "w1" in where
        assert abs(solution.voltage["w1"]) > abs(solution.voltage["w9"])


def test_source_spread_over_strips_is_judged_at_each(kit, schematic, currents):
    graph = wiring.read_wiring(CASES / "split_source.json", kit)
    result = tiny_figures(graph, schematic, currents, kit)
    assert result.values["sink_ref_mv"] > 0
    assert result.values["gnd_drop_mv"] >= result.values["sink_ref_mv"]


@pytest.mark.parametrize("name", [
    "garbled.json", "no_nets.json", "unknown_layer.json", "unknown_via_layer.json", "zero_width.json",
    "negative_width.json", "half_cut.json", "reference_elsewhere.json", "loop_as_text.json", "absent.json",
])
def test_malformed_graph_fails(kit, name):
    with pytest.raises(wiring.WiringError):
        wiring.read_wiring(CASES / name, kit)


@pytest.mark.parametrize("name, message", [
    ("floating.json", "not connected to a pin"),
    ("floating_pinless.json", "not connected to the rest"),
    ("unknown_device.json", "unknown device"),
    ("no_such_port.json", "no terminal d"),
    ("terminal_on_other_net.json", "terminal d is on out"),
    ("port_on_other_net.json", "no port on it"),
    ("missing_port.json", "not in the graph"),
    ("uneven_shares.json", "add up to"),
    ("missing_net.json", "no net vbn"),
    ("no_loop.json", "no Miller loop net"),
])
def test_graph_that_does_not_fit_the_core_fails(kit, schematic, currents, name, message):
    graph = wiring.read_wiring(CASES / name, kit)
    with pytest.raises(wiring.WiringError, match=message):
        tiny_figures(graph, schematic, currents, kit)


@pytest.mark.parametrize("role", [None, "sender"])
def test_loop_terminal_needs_a_known_role(kit, tmp_path, role):
    data = json.loads((CASES / "tiny.json").read_text())
    terminal = data["nets"]["out"]["terminals"][0]
    if role is None:
        del terminal["role"]
    else:
        terminal["role"] = role
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(wiring.WiringError, match="role"):
        wiring.read_wiring(broken, kit)
