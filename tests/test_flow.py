import json
import pathlib
import shutil

import pytest

from lawdiv import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def run_folder(tmp_path, checks="final_checks_good.rpt", drc=None, metrics=None):
    """A finished flow run as the bench finds it, built from the cases."""
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    results = tmp_path / "results" / flow.STAGE
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / checks, reports / "6_final_checks.rpt")
    (reports / "5_route_drc.rpt").write_text(case(drc) if drc else "")
    (logs / "6_report.json").write_text(json.dumps(metrics) if metrics else case("report_metrics.json"))
    (results / "6_final.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58")
    return tmp_path


# final checks report
def test_good_report():
    found = flow.final_checks(case("final_checks_good.rpt"))
    assert found["slack"] == {
        ("slow", "setup"): 2.6807, ("slow", "hold"): 0.2832,
        ("fast", "setup"): 3.1655, ("fast", "hold"): 0.1191,
    }
    assert found["antenna_violations"] == 0
    assert found["unrouted_nets"] == 0


@pytest.mark.parametrize("name", ["final_checks_negative_slow_first.rpt", "final_checks_negative_fast_first.rpt"])
def test_negative_slack_is_worst_in_either_order(name):
    slack = flow.final_checks(case(name))["slack"]
    assert slack[("slow", "setup")] == -0.1532
    assert slack[("fast", "setup")] == 0.4120
    assert slack[("slow", "hold")] == 0.2832
    assert slack[("fast", "hold")] == -0.0213


def test_open_nets_and_antennas_counted():
    found = flow.final_checks(case("final_checks_unrouted.rpt"))
    assert found["unrouted_nets"] == 2
    assert found["antenna_violations"] == 1


@pytest.mark.parametrize("name", [
    "final_checks_no_antenna.rpt",
    "final_checks_no_fast_hold.rpt",
    "final_checks_garbled.rpt",
])
def test_incomplete_or_garbled_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.final_checks(case(name))


def test_slack_sign_against_status_fails():
    text = case("final_checks_good.rpt").replace("0.1191   slack (MET)", "-0.1191   slack (MET)")
    with pytest.raises(flow.FlowError, match="marked MET"):
        flow.final_checks(text)


def test_routing_status_against_open_nets_fails():
    text = case("final_checks_unrouted.rpt").replace("design is routed: 0", "design is routed: 1")
    with pytest.raises(flow.FlowError, match="open nets"):
        flow.final_checks(text)


# routing DRC report
def test_drc_count():
    assert flow.drc_count(case("route_drc_three.rpt")) == 3
    assert flow.drc_count("") == 0


def test_garbled_drc_fails():
    with pytest.raises(flow.FlowError, match=":4:"):
        flow.drc_count(case("route_drc_garbled.rpt"))


# final metrics
def test_metrics():
    found = flow.design_metrics(case("report_metrics.json"))
    assert found["cell_count"] == 87
    assert found["core_area_um2"] == 5343.41
    assert found["flow_setup_ns"] == 2.68075


@pytest.mark.parametrize("text", [
    case("report_metrics.json").replace('"finish__design__core__area": 5343.41,', ""),
    case("report_metrics.json").replace("2.68075", '"2.68075"'),
    case("report_metrics.json")[:200],
])
def test_missing_or_garbled_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.design_metrics(text)


# whole run folder
def test_figures_of_a_clean_run(tmp_path):
    figures = flow.read_results(run_folder(tmp_path))
    assert figures["setup_slack_ns"] == 2.6807
    assert figures["hold_slack_ns"] == 0.1191
    assert figures["setup_slack_fast_ns"] == 3.1655
    assert figures["hold_slack_slow_ns"] == 0.2832
    assert figures["violations"] == 0
    assert figures["cell_count"] == 87


def test_violations_add_up(tmp_path):
    metrics = json.loads(case("report_metrics.json"))
    figures = flow.read_results(run_folder(tmp_path, "final_checks_unrouted.rpt", "route_drc_three.rpt", metrics))
    assert (figures["drc_violations"], figures["antenna_violations"], figures["unrouted_nets"]) == (3, 1, 2)
    assert figures["violations"] == 6


def test_negative_slack_reaches_the_figures(tmp_path):
    metrics = json.loads(case("report_metrics.json"))
    metrics["finish__timing__setup__ws"] = -0.153204
    metrics["finish__timing__hold__ws"] = -0.021301
    figures = flow.read_results(run_folder(tmp_path, "final_checks_negative_fast_first.rpt", metrics=metrics))
    assert figures["setup_slack_ns"] == -0.1532
    assert figures["hold_slack_ns"] == -0.0213


def test_slack_that_disagrees_with_the_flow_fails(tmp_path):
    metrics = json.loads(case("report_metrics.json"))
    metrics["finish__timing__hold__ws"] = 0.0595
    with pytest.raises(flow.FlowError, match="hold"):
        flow.read_results(run_folder(tmp_path, metrics=metrics))


def test_errors_in_the_final_step_fail(tmp_path):
    metrics = json.loads(case("report_metrics.json"))
    metrics["finish__flow__errors__count"] = 1
    with pytest.raises(flow.FlowError, match="errors"):
        flow.read_results(run_folder(tmp_path, metrics=metrics))


def test_missing_layout_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "results" / flow.STAGE / "6_final.gds").unlink()
    with pytest.raises(flow.FlowError, match="6_final.gds"):
        flow.read_results(folder)


def test_used_run_folder_is_refused(tmp_path):
    folder = run_folder(tmp_path / "work")
    with pytest.raises(flow.FlowError, match="already holds"):
        flow.run_flow(folder, tmp_path / "flow.log")
