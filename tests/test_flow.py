import shutil
from pathlib import Path

import pytest

from juniper_rx import flow
from juniper_rx.flow import FlowError, figures, main, read_design, read_route, read_timing

CASES = Path(__file__).parent / "cases" / "flow"


def work(folder, slow="slow.rpt", fast="fast.rpt", route="route.json", design="design.json"):
    """A flow work folder holding the named case files where the flow writes its reports."""
    places = {slow: Path("reports", flow.STAGE, "timing_slow.rpt"),
              fast: Path("reports", flow.STAGE, "timing_fast.rpt"),
              route: Path("logs", flow.STAGE, "5_2_route.json"),
              design: Path("logs", flow.STAGE, "6_report.json")}
    for case, place in places.items():
        if case is not None:
            (folder / place).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / case, folder / place)
    return folder


def test_timing_known_answer():
    assert read_timing(CASES / "slow.rpt", "slow") == dict(setup=2.5, hold=0.3, recovery=8.9, removal=0.45)
    assert read_timing(CASES / "fast.rpt", "fast") == dict(setup=3.25, hold=0.12, recovery=9.1, removal=0.21)


def test_route_and_design_known_answer():
    assert read_route(CASES / "route.json") == 0
    assert read_route(CASES / "route_dirty.json") == 3
    assert read_design(CASES / "design.json") == (33, pytest.approx(486.259))


def test_figures_known_answer(tmp_path, capsys):
    assert main(["--work", str(work(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 2.5000",
        "hold_slack_ns = 0.1200",
        "recovery_slack_ns = 8.9000",
        "removal_slack_ns = 0.2100",
        "route_violations = 0",
        "setup_slack_slow_ns = 2.5000",
        "hold_slack_slow_ns = 0.3000",
        "recovery_slack_slow_ns = 8.9000",
        "removal_slack_slow_ns = 0.4500",
        "setup_slack_fast_ns = 3.2500",
        "hold_slack_fast_ns = 0.1200",
        "recovery_slack_fast_ns = 9.1000",
        "removal_slack_fast_ns = 0.2100",
        "cells = 33",
        "area_um2 = 486.3",
    ]


def worst(result):
    return tuple(result[f"{check}_slack_ns"] for check in ("setup", "hold", "recovery", "removal"))


def test_worst_corner_in_both_orders(tmp_path):
    # slow worse in setup and recovery, fast worse in hold and removal
    assert worst(figures(work(tmp_path / "a"))) == (2.5, 0.12, 8.9, 0.21)

    # fast worse in setup and recovery, slow worse in hold and removal
    assert worst(figures(work(tmp_path / "b", fast="fast_tight.rpt"))) == (1.75, 0.3, 8.4, 0.45)


def test_negative_slack_stays_negative(tmp_path):
    result = figures(work(tmp_path, slow="slow_violated.rpt"))
    assert worst(result) == (-0.4321, -0.0123, -0.2345, -0.0456)


def test_route_violations_reported(tmp_path):
    assert figures(work(tmp_path, route="route_dirty.json"))["route_violations"] == 3


@pytest.mark.parametrize("cases", [
    dict(slow=None),
    dict(fast=None),
    dict(route=None),
    dict(design=None),
    dict(slow="slow_garbled.rpt"),
    dict(slow="slow_no_hold.rpt"),
    dict(slow="slow_no_recovery.rpt"),
    dict(slow="slow_no_removal.rpt"),
    dict(slow="slow_garbled_recovery.rpt"),
    dict(slow="slow_removal_nan.rpt"),
    dict(slow="slow_removal_twice.rpt"),
    dict(slow="slow_stray_line.rpt"),
    dict(slow="slow_infinite.rpt"),
    dict(slow="slow_fast_liberty.rpt"),
    dict(slow="fast.rpt"),                         # the other corner's report
    dict(route="route_no_count.json"),
    dict(route="route_garbled.json"),
    dict(design="design_empty.json"),
])
def test_bad_reports_fail_without_figures(tmp_path, capsys, cases):
    assert main(["--work", str(work(tmp_path, **cases))]) != 0
    assert capsys.readouterr().out == ""


def test_empty_report_fails(tmp_path):
    empty = tmp_path / "timing_slow.rpt"
    empty.write_text("")
    with pytest.raises(FlowError):
        read_timing(empty, "slow")


def test_failed_flow_gives_no_figures(tmp_path, capsys, monkeypatch):
    script = tmp_path / "rx_ctrl.sh"
    script.write_text("exit 3\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    assert main(["--run", "--work", str(work(tmp_path / "work"))]) != 0
    assert capsys.readouterr().out == ""
