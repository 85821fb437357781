import json
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
RUN = os.path.join(CASES, "flow_run")
SCRIPT = os.path.join(HERE, "..", "scripts", "flow_figures.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import flow_figures  # noqa: E402
from flow_figures import FlowError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_file(name):
    with open(os.path.join(RUN, name)) as handle:
        return handle.read()


def run_figures(slack_text=None, final=None, route=None, drc_text=None):
    return flow_figures.figures(
        run_file("6_corner_slack.rpt") if slack_text is None else slack_text,
        json.loads(run_file("6_report.json")) if final is None else final,
        json.loads(run_file("5_2_route.json")) if route is None else route,
        run_file("5_route_drc.rpt") if drc_text is None else drc_text)


def printed(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_known_answer(capsys):
    assert flow_figures.main(["--reports", RUN, "--logs", RUN]) == 0
    values = printed(capsys.readouterr().out)
    assert values == {"setup_slack_ns": pytest.approx(120.25, abs=1e-3),
                      "hold_slack_ns": pytest.approx(0.17, abs=1e-3),
                      "route_violations": 3}


def test_each_corner_is_kept():
    result = run_figures()
    assert result["corners"][("slow", "setup")] == pytest.approx(120.25)
    assert result["corners"][("fast", "setup")] == pytest.approx(200.60)
    assert result["corners"][("slow", "hold")] == pytest.approx(0.42)
    assert result["corners"][("fast", "hold")] == pytest.approx(0.17)


def test_worst_corner_in_the_other_order():
    # fast is listed first and is worse in setup, slow is worse in hold through a reset removal
    final = {"finish__timing__setup__ws": 9.75, "finish__timing__hold__ws": 0.33}
    result = run_figures(slack_text=case("flow_slack_fast_first.rpt"), final=final)
    assert result["setup_slack_ns"] == pytest.approx(9.75)
    assert result["hold_slack_ns"] == pytest.approx(0.33)


def test_lower_flow_metric_stands():
    final = {"finish__timing__setup__ws": 99.5, "finish__timing__hold__ws": -0.04}
    result = run_figures(final=final)
    assert result["setup_slack_ns"] == pytest.approx(99.5)
    assert result["hold_slack_ns"] == pytest.approx(-0.04)


def test_router_markers_count_when_the_metric_says_less():
    route = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    assert run_figures(route=route)["route_violations"] == 2
    assert run_figures(route=route, drc_text="")["route_violations"] == 0


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="line 5: .120.2#5. is not a number"):
        run_figures(slack_text=case("flow_slack_garbled.rpt"))


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="no hold slack at corner fast"):
        run_figures(slack_text=case("flow_slack_no_fast_hold.rpt"))
    with pytest.raises(FlowError, match="no setup slack at corner slow"):
        run_figures(slack_text="")


def test_missing_or_wrong_metric_fails():
    with pytest.raises(FlowError, match="hold__ws"):
        run_figures(final={"finish__timing__setup__ws": 120.25})
    with pytest.raises(FlowError, match="not a number"):
        run_figures(final={"finish__timing__setup__ws": "120.25", "finish__timing__hold__ws": 0.17})
    with pytest.raises(FlowError, match="antenna"):
        run_figures(route={"detailedroute__route__drc_errors": 0})


def test_truncated_metrics_fail(tmp_path):
    for name in os.listdir(RUN):
        shutil.copy(os.path.join(RUN, name), tmp_path)
    shutil.copy(os.path.join(CASES, "flow_report_truncated.json"), tmp_path / "6_report.json")
    result = subprocess.run([sys.executable, SCRIPT, "--reports", str(tmp_path), "--logs", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not JSON" in result.stderr
    assert printed(result.stdout) == {}


def test_missing_report_fails(tmp_path):
    for name in os.listdir(RUN):
        shutil.copy(os.path.join(RUN, name), tmp_path)
    os.remove(tmp_path / "5_route_drc.rpt")
    result = subprocess.run([sys.executable, SCRIPT, "--reports", str(tmp_path), "--logs", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "5_route_drc.rpt" in result.stderr
    assert printed(result.stdout) == {}
