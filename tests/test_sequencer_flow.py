import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import sequencer_flow  # noqa: E402
from sequencer_flow import FlowError  # noqa: E402

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 17,
    "detailedroute__route__drc_errors": 3,
    "detailedroute__antenna__violating__nets": 1,
    "detailedroute__antenna_diodes_count": 5,
}

TIMING_LOG = """\
_32_ A2 Y loop
Warning: There is 1 combinational loop in the design.
worst slack max 19.43
slack slow setup 19.4298
slack slow hold 0.6764
slack fast setup 19.7686
slack fast hold -0.0205
"""


def test_route_counts_drc_errors_and_antenna_nets():
    assert sequencer_flow.route_violations(json.dumps(ROUTE)) == 4
    clean = dict(ROUTE, **{"detailedroute__route__drc_errors": 0,
                           "detailedroute__antenna__violating__nets": 0})
    assert sequencer_flow.route_violations(json.dumps(clean)) == 0


@pytest.mark.parametrize("text", [
    "",
    "{ not json",
    "[3, 1]",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps(dict(ROUTE, **{"detailedroute__route__drc_errors": -1})),
    json.dumps(dict(ROUTE, **{"detailedroute__route__drc_errors": "0"})),
    json.dumps(dict(ROUTE, **{"detailedroute__antenna__violating__nets": 0.5})),
])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(FlowError):
        sequencer_flow.route_violations(text)


def test_slack_known_answer_keeps_sign_and_corner():
    figures = sequencer_flow.read_slack(TIMING_LOG)
    assert figures == {
        "setup_slack_slow_ns": pytest.approx(19.4298),
        "hold_slack_slow_ns": pytest.approx(0.6764),
        "setup_slack_fast_ns": pytest.approx(19.7686),
        "hold_slack_fast_ns": pytest.approx(-0.0205),
    }


@pytest.mark.parametrize("change", [
    ("slack fast hold -0.0205\n", ""),
    ("slack slow setup 19.4298", "slack slow setup abc"),
    ("slack slow setup 19.4298", "slack slow setup"),
    ("slack slow setup 19.4298", "slack typical setup 19.4298"),
    ("slack slow setup 19.4298", "slack slow recovery 19.4298"),
    ("slack slow setup 19.4298", "slack slow setup 1e+30"),
    ("slack slow setup 19.4298", "slack slow setup nan"),
    ("slack fast hold -0.0205", "slack fast hold -0.0205\nslack fast hold 0.3"),
])
def test_garbled_slack_fails(change):
    old, new = change
    with pytest.raises(FlowError):
        sequencer_flow.read_slack(TIMING_LOG.replace(old, new))


def test_no_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert sequencer_flow.main(["--work", str(tmp_path / "work")]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
