# ============================================================================
# test_flow.py    Figures read from the stock flow's reports
# ============================================================================
import json

import pytest

from tramp19 import flow

CLASSES = {
    "fill_cell":                      (735, 4515.58),
    "tap_cell":                       (99, 123.869),
    "clock_buffer":                   (6, 128.874),
    "timing_repair_buffer":           (26, 242.733),
    "inverter":                       (22, 82.5792),
    "sequential_cell":                (37, 928.39),
    "multi_input_combinational_cell": (170, 1221.17),
}


def write_reports(work, classes=CLASSES, total=None, drop=None, violations=0):
    logs = work / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs.mkdir(parents=True)
    metrics = {}
    for name, (count, area) in classes.items():
        metrics[f"finish__design__instance__count__class:{name}"] = count
        metrics[f"finish__design__instance__area__class:{name}"] = area
    placed = sum(count for name, (count, area) in classes.items() if name != "fill_cell")
    metrics["finish__design__instance__count"] = placed if total is None else total
    metrics.pop(drop, None)
    (logs / "6_report.json").write_text(json.dumps(metrics))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": violations}))
    (logs / "6_report.log").write_text("read_liberty -corner slow /lib/slow.lib\n"
                                       "read_liberty -corner fast /lib/fast.lib\n")


def test_cells_leave_out_fill_and_taps(tmp_path):
    write_reports(tmp_path)
    count, area = flow.cells(tmp_path)
    assert count == 6 + 26 + 22 + 37 + 170
    assert area == pytest.approx(128.874 + 242.733 + 82.5792 + 928.39 + 1221.17)


def test_unknown_class_is_refused(tmp_path):
    write_reports(tmp_path, total=300)
    with pytest.raises(flow.FlowError, match="in all"):
        flow.cells(tmp_path)


def test_class_without_area_is_refused(tmp_path):
    write_reports(tmp_path, drop="finish__design__instance__area__class:inverter")
    with pytest.raises(flow.FlowError, match="inverter"):
        flow.cells(tmp_path)


def test_missing_report_is_refused(tmp_path):
    with pytest.raises(flow.FlowError, match="not found"):
        flow.route_violations(tmp_path)


@pytest.mark.parametrize("violations", [-1, 2.5, "none", None])
def test_violation_count_must_be_a_count(tmp_path, violations):
    write_reports(tmp_path, violations=violations)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path)


def test_corner_libraries_from_the_final_log(tmp_path):
    write_reports(tmp_path)
    assert flow.corner_libraries(tmp_path) == {"slow": ["/lib/slow.lib"], "fast": ["/lib/fast.lib"]}


def test_slack_lines():
    assert flow.parse_slack("worst slack max 4.2729\nworst slack min 0.1082\n", "log") == (4.2729, 0.1082)


@pytest.mark.parametrize("text", [
    "worst slack max 4.2729\n",
    "worst slack max 4.2729\nworst slack min 0.1\nworst slack min 0.2\n",
    "worst slack max 1e+30\nworst slack min 0.1\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "",
])
def test_slack_without_two_finite_lines_is_refused(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text, "log")
