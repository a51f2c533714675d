import json
import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parents[1] / "flow"
sys.path.insert(0, str(FLOW))
from run_flow import FlowError, read_metrics, route_violations, worst_over_corners, worst_slacks  # noqa: E402

SLOW = """\
OpenROAD 26Q2
[INFO ODB-0227] LEF file: sg13g2_tech.lef, created 10 layers, 149 vias
worst slack max 387.8525
worst slack min 0.3821
"""

FAST = """\
worst slack max 389.3480
worst slack min -0.0412
"""

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 89,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
}


# SLACK REPORTS
def test_slacks_of_a_report():
    assert worst_slacks(SLOW) == (387.8525, 0.3821)


def test_negative_slack_stays_negative():
    assert worst_slacks(FAST) == (389.3480, -0.0412)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_wins_in_either_order(order):
    reports = {"slow": SLOW, "fast": FAST}
    setup, hold = worst_over_corners({corner: reports[corner] for corner in order})
    assert setup == 387.8525
    assert hold == -0.0412


@pytest.mark.parametrize("report", [
    "",
    "worst slack max 387.8525\n",
    "worst slack min 0.3821\n",
    "worst slack max INF\nworst slack min 0.3821\n",
    "worst slack max nan\nworst slack min 0.3821\n",
    "worst slack max 387.85ns\nworst slack min 0.3821\n",
    "worst slack max 387.8525\nworst slack max 12.0\nworst slack min 0.3821\n",
    "Error: cannot read file 6_final.spef.\n",
])
def test_missing_or_garbled_slack_report_fails(report):
    with pytest.raises(FlowError):
        worst_slacks(report)


def test_garbled_corner_fails_the_worst():
    with pytest.raises(FlowError):
        worst_over_corners({"slow": SLOW, "fast": "worst slack max 389.3480\n"})
    with pytest.raises(FlowError):
        worst_over_corners({})


# ROUTE METRICS
def test_violations_add_drc_errors_and_antenna_nets():
    assert route_violations(ROUTE) == 0
    assert route_violations(dict(ROUTE, **{"detailedroute__route__drc_errors": 3,
                                           "detailedroute__antenna__violating__nets": 2})) == 5


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
def test_missing_route_metric_fails(key):
    metrics = dict(ROUTE)
    del metrics[key]
    with pytest.raises(FlowError):
        route_violations(metrics)


@pytest.mark.parametrize("value", ["N/A", None, True, -1, 2.5])
def test_garbled_route_metric_fails(value):
    with pytest.raises(FlowError):
        route_violations(dict(ROUTE, **{"detailedroute__route__drc_errors": value}))


def test_metrics_file_is_read(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(ROUTE))
    assert route_violations(read_metrics(path)) == 0


@pytest.mark.parametrize("text", [None, "", "{\"detailedroute__route__drc_errors\": ", "[0, 0]"])
def test_missing_or_garbled_metrics_file_fails(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FlowError):
        read_metrics(path)
