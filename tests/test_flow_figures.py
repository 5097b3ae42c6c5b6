"""Figures read from the stock flow's final reports."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import flow_figures  # noqa: E402
from progress import report  # noqa: E402

EXPECTED = [
    "setup_slack_slow_ns = 11.2040",
    "hold_slack_slow_ns = 0.4321",
    "setup_slack_fast_ns = 15.6694",
    "hold_slack_fast_ns = -0.0987",
    "derate_pct = 5.000",
    "route_violations = 6",
]


@pytest.fixture(scope="module")
def checks(pytestconfig):
    report(pytestconfig, "  reading tests/cases/flow_checks.log")
    return (CASES / "flow_checks.log").read_text()


@pytest.fixture(scope="module")
def route(pytestconfig):
    report(pytestconfig, "  reading tests/cases/flow_route.log")
    return (CASES / "flow_route.log").read_text()


def test_known_figures(checks, route):
    # The asynchronous group binds setup at both corners, and fast hold is negative.
    assert flow_figures.figures(checks, route) == EXPECTED


def test_main_prints_the_figures(checks, route, tmp_path, capsys):
    (tmp_path / "checks.log").write_text(checks)
    (tmp_path / "route.log").write_text(route)
    flow_figures.main([str(tmp_path / "checks.log"), str(tmp_path / "route.log")])
    assert capsys.readouterr().out.splitlines() == EXPECTED


@pytest.mark.parametrize("rows", [("asynchronous 11.2040", "clk 12.3456"),
                                  ("clk 12.3456", "asynchronous 11.2040")])
def test_worst_group_in_either_order(checks, rows):
    text = checks.replace("asynchronous                           11.2040\n"
                          "clk                                    12.3456\n",
                          "\n".join(rows) + "\n")
    worst, _ = flow_figures.read_slack(text)
    assert worst[("slow", "setup")] == 11.204
    assert worst[("fast", "setup")] == 15.6694


def test_corners_are_not_swapped(checks):
    worst, overall = flow_figures.read_slack(checks)
    assert worst[("slow", "hold")] == 0.4321
    assert worst[("fast", "hold")] == -0.0987
    assert overall == {"max": 11.204, "min": -0.0987}


def test_overall_worst_must_agree(checks):
    text = checks.replace("worst slack min -0.0987", "worst slack min 0.4321")
    with pytest.raises(flow_figures.ReportError, match="report_worst_slack -min"):
        flow_figures.figures(text, "")


@pytest.mark.parametrize("counts, last", [((9, 2), 2), ((2, 9), 9)])
def test_last_route_pass_counts(counts, last):
    text = "".join(f"[INFO DRT-0199]   Number of violations = {n}.\n" for n in counts)
    text += "[INFO DRT-0198] Complete detail routing.\n"
    assert flow_figures.read_route(text) == last


@pytest.mark.parametrize("lines, percent", [
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"], 5.0),
    (["set_timing_derate -early 0.96 -cell_delay -net_delay",
      "set_timing_derate -late 1.07 -cell_delay -net_delay"], 4.0),
    (["set_timing_derate -early 0.90", "set_timing_derate -late 1.03"], 3.0),
    (["set_timing_derate -early 0.95 -cell_delay", "set_timing_derate -early 0.92 -net_delay",
      "set_timing_derate -late 1.05 -cell_delay", "set_timing_derate -late 1.10 -net_delay"], 5.0),
    (["set_timing_derate -early 0.95", "set_timing_derate -late 1.05",
      "set_timing_derate -late 1.10 -data -rise"], 5.0),
    (["set_timing_derate -early 0.95", "set_timing_derate -late 1.05",
      "set_timing_derate -late 0.90 [get_cells {u1}]"], 5.0),
    (["set_timing_derate -early 1.05", "set_timing_derate -late 1.05"], -5.0),
])
def test_derate(lines, percent):
    text = "".join(f"final sdc: {line}\n" for line in lines)
    assert flow_figures.read_derate(text) == pytest.approx(percent, abs=1e-9)


@pytest.mark.parametrize("lines, message", [
    ([], "no early derate"),
    (["set_timing_derate -late 1.05"], "no early derate"),
    (["set_timing_derate -early 0.95 -cell_delay", "set_timing_derate -late 1.05 -cell_delay"],
     "no early derate on net_delay"),
    (["set_timing_derate -early 0.95 -cell_check", "set_timing_derate -late 1.05"], "no early derate"),
    (["set_timing_derate -early 0.95 -data", "set_timing_derate -late 1.05"],
     "no early derate on cell_delay of rise clock"),
    (["set_timing_derate -early 0.95 -rise", "set_timing_derate -late 1.05"], "fall"),
    (["set_timing_derate -early 0.95 -sideways", "set_timing_derate -late 1.05"], "unknown derate option"),
    (["set_timing_derate -early", "set_timing_derate -late 1.05"], "unreadable derate"),
    (["set_timing_derate -early 0.9.5", "set_timing_derate -late 1.05"], "not a number"),
])
def test_derate_that_fails(lines, message):
    text = "".join(f"final sdc: {line}\n" for line in lines)
    with pytest.raises(flow_figures.ReportError, match=message):
        flow_figures.read_derate(text)


@pytest.mark.parametrize("old, new, message", [
    ("corner fast hold\n", "corner fast setup\n", "corner fast setup reported twice"),
    ("corner fast hold\nGroup                                    Slack\n"
     "----------------------------------------------\n"
     "asynchronous                            3.0496\n"
     "clk                                    -0.0987\n", "", "no hold report for corner fast"),
    ("corner slow setup\n", "corner typ setup\n", "unknown section"),
    ("clk                                     0.4321", "clk                                     0.43.21",
     "not a number"),
    ("clk                                     0.4321", "clk                                     INF",
     "not a finite figure"),
    ("clk                                     0.4321", "clk                                     1e+30",
     "not a finite figure"),
    ("clk                                     0.4321", "clk 0.4321 ns", "unreadable line"),
    ("asynchronous                            4.1580\nclk                                     0.4321\n",
     "No paths found.\n", "unreadable line"),
    ("asynchronous                            4.1580\nclk                                     0.4321\n",
     "", "no path group in the hold report for corner slow"),
    ("worst slack max 11.2040\n", "", "worst slack max missing"),
    ("worst slack min -0.0987", "worst slack min -0.0987\nworst slack min -0.0987", "twice"),
])
def test_garbled_slack_fails(checks, route, old, new, message):
    assert old in checks
    with pytest.raises(flow_figures.ReportError, match=message):
        flow_figures.figures(checks.replace(old, new, 1), route)


@pytest.mark.parametrize("old, new, message", [
    ("[INFO ANT-0002] Found 2 net violations.\n", "", "antenna net violations missing"),
    ("[INFO ANT-0001] Found 3 pin violations.\n", "", "antenna pin violations missing"),
    ("Found 2 net violations", "Found two net violations", "not a count"),
    ("Found 2 net violations", "Found 0 net violations", "without a net"),
])
def test_garbled_antenna_fails(checks, route, old, new, message):
    with pytest.raises(flow_figures.ReportError, match=message):
        flow_figures.figures(checks.replace(old, new), route)


@pytest.mark.parametrize("old, new, message", [
    ("[INFO DRT-0198] Complete detail routing.\n", "", "did not complete"),
    ("Number of violations = 4.", "Number of violations = 4.5.", "not a count"),
    ("Number of violations = 4.", "Number of violations = -4.", "not a count"),
])
def test_garbled_route_fails(checks, route, old, new, message):
    with pytest.raises(flow_figures.ReportError, match=message):
        flow_figures.figures(checks, route.replace(old, new))


def test_route_log_without_a_count_fails(checks):
    with pytest.raises(flow_figures.ReportError, match="no detailed-route violation count"):
        flow_figures.figures(checks, "[INFO DRT-0198] Complete detail routing.\n")


@pytest.mark.parametrize("missing", ["checks", "route"])
def test_missing_report_fails(checks, route, tmp_path, missing):
    for name, text in (("checks", checks), ("route", route)):
        if name != missing:
            (tmp_path / f"{name}.log").write_text(text)
    with pytest.raises(SystemExit) as stop:
        flow_figures.main([str(tmp_path / "checks.log"), str(tmp_path / "route.log")])
    assert stop.value.code not in (0, None)


def test_empty_report_fails(route, tmp_path):
    (tmp_path / "checks.log").write_text("")
    (tmp_path / "route.log").write_text(route)
    with pytest.raises(SystemExit) as stop:
        flow_figures.main([str(tmp_path / "checks.log"), str(tmp_path / "route.log")])
    assert "no setup report for corner slow" in str(stop.value.code)
