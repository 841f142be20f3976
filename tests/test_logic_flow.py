from pathlib import Path

import pytest

from measure import logic_flow

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_clean_route_reads_the_last_iteration():
    assert logic_flow.route_violations(text("flow_route_clean.log")) == 0


def test_violations_left_by_the_router_are_counted():
    assert logic_flow.route_violations(text("flow_route_violations.log")) == 3


def test_unfinished_route_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(text("flow_route_unfinished.log"))


def test_empty_route_log_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations("")


def test_negative_setup_slack_stays_negative():
    setup, hold = logic_flow.slacks(text("flow_sta_slow.txt"), "slow")
    assert setup == pytest.approx(-0.2173604107)
    assert hold == pytest.approx(0.0841226315)


def test_negative_hold_slack_is_not_taken_for_setup():
    setup, hold = logic_flow.slacks(text("flow_sta_fast.txt"), "fast")
    assert setup == pytest.approx(951.9078772435249)
    assert hold == pytest.approx(-0.0125381924)


def test_report_of_the_other_corner_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.slacks(text("flow_sta_fast.txt"), "slow")


@pytest.mark.parametrize("name", ["flow_sta_garbled.txt", "flow_sta_unconstrained.txt"])
def test_garbled_or_unconstrained_report_fails(name):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.slacks(text(name), "slow")


@pytest.mark.parametrize("routed", [False, True])
def test_missing_reports_fail(tmp_path, monkeypatch, capsys, routed):
    def flow(command, log, env=None):
        if routed and command[0].endswith("run_flow.sh"):
            route = tmp_path / "flow" / "logs" / logic_flow.DESIGN / "5_2_route.log"
            route.parent.mkdir(parents=True)
            route.write_text(text("flow_route_clean.log"))

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(logic_flow, "run", flow)
    assert logic_flow.main() == 1
    error = capsys.readouterr().err
    assert ("sta_slow.txt" if routed else "5_2_route.log") in error


def test_failed_flow_fails(tmp_path, monkeypatch, capsys):
    def fail(command, log, env=None):
        raise logic_flow.FlowError(f"{command[0]} failed")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_flow, "run", fail)
    assert logic_flow.main() == 1
    assert "failed" in capsys.readouterr().err
