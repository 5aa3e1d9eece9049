import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "report.py"
CASES = ROOT / "tests" / "cases"
STAGE = Path("ihp-sg13g2") / "amrix_seq" / "base"


def work_folder(tmp_path, routed="flow_routed.log"):
    """A flow work folder holding the case files where a run leaves its own."""
    logs = tmp_path / "logs" / STAGE
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / routed, tmp_path / "routed.log")
    return tmp_path


def report(work):
    result = subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def edit_metrics(path, change):
    metrics = json.loads(path.read_text())
    change(metrics)
    path.write_text(json.dumps(metrics))


def test_known_counts_and_slack(tmp_path):
    result, figures = report(work_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["drc_markers"] == 3
    assert figures["antenna_nets"] == 2
    assert figures["open_nets"] == 2
    assert figures["violations"] == 7
    assert figures["setup_slack_ns"] == -0.25
    assert figures["hold_slack_ns"] == 0.125


def test_routed_design_has_no_open_net(tmp_path):
    result, figures = report(work_folder(tmp_path, "flow_routed_clean.log"))
    assert result.returncode == 0, result.stderr
    assert figures["open_nets"] == 0
    assert figures["violations"] == 5


def test_slack_just_below_zero_stays_negative(tmp_path):
    work = work_folder(tmp_path)
    edit_metrics(work / "logs" / STAGE / "6_report.json",
                 lambda metrics: metrics.update({"finish__timing__hold__ws": -4e-05}))
    result, figures = report(work)
    assert result.returncode == 0, result.stderr
    assert figures["hold_slack_ns"] == -4e-05


@pytest.mark.parametrize("missing", [
    Path("logs") / STAGE / "5_2_route.json",
    Path("logs") / STAGE / "6_report.json",
    Path("routed.log"),
])
def test_missing_input_fails(tmp_path, missing):
    work = work_folder(tmp_path)
    (work / missing).unlink()
    result, figures = report(work)
    assert result.returncode != 0
    assert not figures


@pytest.mark.parametrize("file, key", [
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("6_report.json", "finish__timing__setup__ws"),
    ("6_report.json", "finish__timing__hold__ws"),
])
def test_missing_metric_fails(tmp_path, file, key):
    work = work_folder(tmp_path)
    edit_metrics(work / "logs" / STAGE / file, lambda metrics: metrics.pop(key))
    result, figures = report(work)
    assert result.returncode != 0
    assert key in result.stderr
    assert not figures


@pytest.mark.parametrize("file, key, value", [
    ("5_2_route.json", "detailedroute__route__drc_errors", "ERR"),
    ("5_2_route.json", "detailedroute__route__drc_errors", 1.5),
    ("5_2_route.json", "detailedroute__antenna__violating__nets", -1),
    ("6_report.json", "finish__timing__setup__ws", None),
    ("6_report.json", "finish__timing__hold__ws", "0.1"),
])
def test_garbled_metric_fails(tmp_path, file, key, value):
    work = work_folder(tmp_path)
    edit_metrics(work / "logs" / STAGE / file, lambda metrics: metrics.update({key: value}))
    result, figures = report(work)
    assert result.returncode != 0
    assert not figures


def test_truncated_metrics_fail(tmp_path):
    work = work_folder(tmp_path)
    path = work / "logs" / STAGE / "6_report.json"
    path.write_text(path.read_text()[:60])
    result, figures = report(work)
    assert result.returncode != 0
    assert not figures


@pytest.mark.parametrize("text", [
    "OpenROAD 26Q2\n",
    "[WARNING ODB-0232] Net net5 is not routed.\ndesign routed: 1\n",
    "design routed: 0\n",
    "design routed: 1\ndesign routed: 1\n",
])
def test_garbled_routing_check_fails(tmp_path, text):
    work = work_folder(tmp_path)
    (work / "routed.log").write_text(text)
    result, figures = report(work)
    assert result.returncode != 0
    assert not figures
