from pathlib import Path

import pytest

import flow
from flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"
CLEAN = (CASES / "figures_clean.txt").read_text()


def test_figures_read_every_corner():
    figures = flow.read_figures(CLEAN)
    assert figures[("setup_slack_s", "slow")] == pytest.approx(2.9935631751243363e-10)
    assert figures[("hold_slack_s", "fast")] == pytest.approx(1.1616263506653013e-11)
    assert figures[("cell_count", "all")] == 4096


def test_worst_slack_in_ns_either_order():
    figures = flow.read_figures(CLEAN)
    assert flow.worst_ns(figures, "setup_slack_s") == (pytest.approx(0.29935631751243363), "slow")
    assert flow.worst_ns(figures, "hold_slack_s") == (pytest.approx(0.011616263506653013), "fast")
    figures[("setup_slack_s", "slow")], figures[("setup_slack_s", "fast")] = -2.5e-11, 4e-11
    assert flow.worst_ns(figures, "setup_slack_s") == (pytest.approx(-0.025), "slow")
    figures[("setup_slack_s", "slow")], figures[("setup_slack_s", "fast")] = 4e-11, -2.5e-11
    assert flow.worst_ns(figures, "setup_slack_s") == (pytest.approx(-0.025), "fast")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("hold_slack_s fast 1.1616263506653013e-11\n", ""),
    lambda text: text + "cell_count all 12\n",
    lambda text: text.replace("power_w slow 0.00036134597030468285", "power_w slow n/a"),
    lambda text: text.replace("setup_slack_s slow 2.9935631751243363e-10", "setup_slack_s slow nan"),
    lambda text: text.replace("die_area_um2 all", "die_area_um2"),
    lambda text: text.replace("hold_slack_s slow", "hold_slack_s typical"),
    lambda text: "",
])
def test_figures_missing_or_garbled_fail(edit):
    with pytest.raises(FlowError):
        flow.read_figures(edit(CLEAN))


def test_route_violations_counted_and_checked():
    report = (CASES / "route_drc_three.rpt").read_text()
    metrics = (CASES / "route_metrics_three.json").read_text()
    assert flow.route_violations(report, metrics) == 3
    assert flow.route_violations("", '{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize("report, metrics", [
    ("", '{"detailedroute__route__drc_errors": 3}'),
    ((CASES / "route_drc_three.rpt").read_text(), '{"detailedroute__route__drc_errors": 0}'),
    ("", "{}"),
    ("", '{"detailedroute__route__drc_errors": "0"}'),
    ("", "not json"),
])
def test_route_violations_disagreeing_or_garbled_fail(report, metrics):
    with pytest.raises(FlowError):
        flow.route_violations(report, metrics)


def test_reports_missing_fail(tmp_path):
    with pytest.raises(FlowError, match="left no"):
        flow.read_reports(tmp_path)
    folders = flow.flow_folders(tmp_path)
    for folder in folders.values():
        folder.mkdir(parents=True)
    (folders["reports"] / "5_route_drc.rpt").write_text("")
    (folders["logs"] / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    (folders["results"] / "6_final.odb").write_text("")
    (tmp_path / "figures.txt").write_text(CLEAN)
    with pytest.raises(FlowError, match="6_final.spef"):
        flow.read_reports(tmp_path)
    (folders["results"] / "6_final.spef").write_text("")
    figures, violations = flow.read_reports(tmp_path)
    assert violations == 0 and figures[("power_w", "fast")] == pytest.approx(0.000597489473875612)


def test_flow_reads_the_logic_bench_sources():
    import logic
    assert flow.reset.RTL == logic.RTL
