import re
import shutil
from pathlib import Path

import pytest

from measure import flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def flow_work(folder, **replace):
    """A work folder laid out as the flow leaves it, from the test reports."""
    files = {
        "reports": {"6_final_checks.rpt": "flow_final_checks.rpt", "5_route_drc.rpt": "flow_route_drc.rpt",
                    "drt_antennas.log": None},
        "logs": {"5_2_route.log": "flow_route.log", "5_2_route.json": "flow_route.json"},
        "results": {"6_final.sdc": "flow_final.sdc"},
    }
    for kind, names in files.items():
        target = folder / kind / flow.DESIGN_PATH
        target.mkdir(parents=True)
        for name, source in names.items():
            source = replace.get(name, source)
            if source is False:
                continue
            if source is None:
                (target / name).write_text("")
            else:
                shutil.copy(CASES / source, target / name)
    return folder


# TIMING
def test_slacks_of_both_corners():
    slacks = flow.corner_slacks(case("flow_final_checks.rpt"))
    assert slacks == {("slow", "setup"): 99.0003, ("slow", "hold"): 0.6972,
                      ("fast", "setup"): 99.5045, ("fast", "hold"): -0.013}


@pytest.mark.parametrize("name", ["flow_final_checks_no_fast_hold.rpt", "flow_final_checks_garbled.rpt"])
def test_slack_report_that_is_incomplete_fails(name):
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(case(name))


def test_final_sdc_without_derate_fails():
    flow.derates(case("flow_final.sdc"))
    with pytest.raises(flow.ReportError):
        flow.derates(case("flow_final.sdc").replace("-late 1.0500", "-late 1.0000"))
    with pytest.raises(flow.ReportError):
        flow.derates(re.sub(r"^set_timing_derate -early.*$", "", case("flow_final.sdc"), flags=re.M))


# ROUTING
def test_routing_counts():
    assert flow.drc_markers(case("flow_route_drc.rpt")) == 2
    assert flow.drc_markers("") == 0
    assert flow.antenna_violations(case("flow_route.log")) == 1
    assert flow.route_metrics(case("flow_route.json")) == (2, 1)
    assert flow.unrouted_nets(case("flow_final_checks.rpt")) == 1


def test_garbled_routing_reports_fail():
    with pytest.raises(flow.ReportError):
        flow.drc_markers(case("flow_route_drc_garbled.rpt"))
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(case("flow_route.log").replace("ANT-0002", "ANT-0099"))
    with pytest.raises(flow.ReportError):
        flow.route_metrics(case("flow_route.json")[:40])
    with pytest.raises(flow.ReportError):
        flow.unrouted_nets(case("flow_final_checks_no_fast_hold.rpt").replace("unrouted nets 1", "unrouted 1"))


# FIGURES
def test_figures_of_a_run(tmp_path, capsys):
    assert flow.main(["--work", str(flow_work(tmp_path)), "--reports-only"]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert printed == {"setup_slack_ns": "99.0003", "hold_slack_ns": "-0.013", "violations": "4"}


@pytest.mark.parametrize("replace", [{"5_route_drc.rpt": False}, {"drt_antennas.log": False},
                                     {"6_final_checks.rpt": "flow_final_checks_no_fast_hold.rpt"}])
def test_missing_report_prints_no_figure(tmp_path, capsys, replace):
    assert flow.main(["--work", str(flow_work(tmp_path, **replace)), "--reports-only"]) != 0
    assert " = " not in capsys.readouterr().out


def test_reports_that_disagree_fail(tmp_path):
    work = flow_work(tmp_path, **{"5_route_drc.rpt": None})
    with pytest.raises(flow.ReportError):
        flow.figures(work)


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    script = tmp_path / "project" / "flow" / "run.sh"
    script.parent.mkdir(parents=True)
    script.write_text("echo '[ERROR GRT-0116] Global routing finished with congestion.'\nexit 2\n")
    monkeypatch.setattr(flow, "ROOT", tmp_path / "project")
    assert flow.main(["--work", str(flow_work(tmp_path / "work"))]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "GRT-0116" in captured.err
