"""Flow report readers"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_routing_drc_counts_each_violation():
    assert flow.read_routing_drc(case("flow_route_drc_two.rpt")) == 2


def test_routing_drc_clean_report_is_zero():
    assert flow.read_routing_drc("") == 0


def test_routing_drc_garbled_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_routing_drc(case("flow_route_drc_garbled.rpt"))


def test_routing_drc_unknown_line_fails():
    with pytest.raises(flow.FlowError):
        flow.read_routing_drc("Total violations: 0\n")


def test_antenna_reads_last_check():
    assert flow.read_antenna_log(case("flow_antenna_route.log")) == (1, 2)


def test_antenna_missing_check_fails():
    with pytest.raises(flow.FlowError):
        flow.read_antenna_log(case("flow_antenna_missing.log"))


def test_drc_database_counts_items():
    assert flow.read_drc_database(case("flow_drc_two.xml")) == (2, 0)


def test_drc_database_clean():
    assert flow.read_drc_database(case("flow_drc_clean.xml")) == (0, 0)


def test_drc_database_counts_density_apart():
    assert flow.read_drc_database(case("flow_drc_density.xml")) == (2, 1)


def test_drc_database_marker_without_rule_fails():
    text = case("flow_drc_two.xml").replace("<category>'M2.b'</category>", "<category/>", 1)
    with pytest.raises(flow.FlowError):
        flow.read_drc_database(text)


def test_drc_database_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.read_drc_database(case("flow_drc_two.xml")[:400])


def test_drc_database_without_items_fails():
    with pytest.raises(flow.FlowError):
        flow.read_drc_database("<report-database><categories/></report-database>")


def test_corner_slack_reads_both_corners():
    slack = flow.read_corner_slack(case("flow_corner_slack.rpt"))
    assert slack["slow"] == {"setup": pytest.approx(-2.3099), "hold": pytest.approx(0.1018)}
    assert slack["fast"] == {"setup": pytest.approx(2.2485), "hold": pytest.approx(0.0505)}


def test_worst_slack_picks_slow_setup_and_fast_hold():
    slack = flow.read_corner_slack(case("flow_corner_slack.rpt"))
    assert flow.worst_slack(slack, "setup") == (pytest.approx(-2.3099), "slow")
    assert flow.worst_slack(slack, "hold") == (pytest.approx(0.0505), "fast")


def test_worst_slack_picks_fast_setup_and_slow_hold():
    slack = flow.read_corner_slack(case("flow_corner_slack_reversed.rpt"))
    assert flow.worst_slack(slack, "setup") == (pytest.approx(0.75), "fast")
    assert flow.worst_slack(slack, "hold") == (pytest.approx(-0.02), "slow")


def test_corner_slack_missing_hold_fails():
    with pytest.raises(flow.FlowError):
        flow.read_corner_slack(case("flow_corner_slack_no_fast.rpt"))


def test_corner_slack_empty_fails():
    with pytest.raises(flow.FlowError):
        flow.read_corner_slack("")


def test_corner_slack_twice_fails():
    text = case("flow_corner_slack.rpt") + "corner slow\nworst slack max 1.0\n"
    with pytest.raises(flow.FlowError):
        flow.read_corner_slack(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "6_corner_slack.rpt")


def test_drc_database_counts_multiplicity():
    text = case("flow_drc_two.xml").replace("<multiplicity>1</multiplicity>", "<multiplicity>3</multiplicity>", 1)
    assert flow.read_drc_database(text) == (4, 0)


def fake_run(folder, drop=None):
    """Lay the case reports out as the flow leaves them."""
    reports = folder / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs = folder / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {
        reports / "5_route_drc.rpt": "flow_route_drc_two.rpt",
        logs / "5_2_route.log": "flow_antenna_route.log",
        reports / "6_drc.lyrdb": "flow_drc_density.xml",
        reports / "6_corner_slack.rpt": "flow_corner_slack_reversed.rpt",
    }
    for path, name in files.items():
        if path.name != drop:
            path.write_text(case(name))


def test_collect_adds_drc_antenna_and_gds(tmp_path):
    fake_run(tmp_path)
    figures = flow.collect(tmp_path)
    assert figures["routing_drc"] == 2
    assert figures["antenna_nets"] == 1
    assert figures["gds_drc"] == 2
    assert figures["gds_density"] == 1
    assert figures["violations"] == 5
    assert figures["setup_slack_ns"] == pytest.approx(0.75)
    assert figures["hold_slack_ns"] == pytest.approx(-0.02)


@pytest.mark.parametrize("drop", ["5_route_drc.rpt", "5_2_route.log", "6_drc.lyrdb", "6_corner_slack.rpt"])
def test_collect_missing_report_fails(tmp_path, drop):
    fake_run(tmp_path, drop)
    with pytest.raises(flow.FlowError):
        flow.collect(tmp_path)
