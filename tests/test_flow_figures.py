# -----------------------------------------------------------------------------
# test_flow_figures.py - known answers and refusals of flow_figures.py
# -----------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

import script_runs

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow_figures.py"

CLEAN_ROUTE = {"detailedroute__route__drc_errors": 0,
               "detailedroute__antenna__violating__nets": 0,
               "detailedroute__antenna__violating__pins": 0}


# ---------------------------------------------------------------- reports

def corner_text(setup, hold, slew=0, cap=0, fanout=0):
    return f"""Startpoint: pd (input port clocked by p1)
Endpoint: state[0]$_DFF_PP1_ (rising edge-triggered flip-flop clocked by p1)
                                {setup}   slack (MET)

max slew violation count {slew}
max cap violation count {cap}
max fanout violation count {fanout}
worst slack max {setup}
worst slack min {hold}
"""


def write_run(folder, slow, fast, route=CLEAN_ROUTE, klayout="0\n"):
    paths = {"route": folder / "5_2_route.json", "klayout": folder / "6_drc_count.rpt",
             "slow": folder / "timing_slow.rpt", "fast": folder / "timing_fast.rpt"}
    paths["route"].write_text(json.dumps(route))
    paths["klayout"].write_text(klayout)
    paths["slow"].write_text(slow)
    paths["fast"].write_text(fast)
    return paths


def arguments(paths, order=("slow", "fast")):
    corners = []
    for name in order:
        corners += ["--corner", f"{name}={paths[name]}"]
    return ["--route", paths["route"], "--klayout", paths["klayout"], *corners]


# ---------------------------------------------------------------- known answers

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners(tmp_path, order):
    paths = write_run(tmp_path, corner_text("19.1791", "0.7485"), corner_text("19.6554", "0.2180"))
    values = script_runs.figures(SCRIPT, *arguments(paths, order))
    assert values == {"violations": 0, "setup_slack_ns": 19.1791, "hold_slack_ns": 0.2180}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_negative_slack_stays_negative(tmp_path, order):
    paths = write_run(tmp_path, corner_text("-0.4200", "0.3000"), corner_text("2.5000", "-0.0150"))
    values = script_runs.figures(SCRIPT, *arguments(paths, order))
    assert values["setup_slack_ns"] == -0.42
    assert values["hold_slack_ns"] == -0.015


def test_violations_add_up(tmp_path):
    route = dict(CLEAN_ROUTE, **{"detailedroute__route__drc_errors": 3,
                                 "detailedroute__antenna__violating__nets": 1})
    paths = write_run(tmp_path, corner_text("1.0", "0.1", slew=2),
                      corner_text("1.0", "0.1", cap=1), route=route, klayout="4\n")
    assert script_runs.figures(SCRIPT, *arguments(paths))["violations"] == 11


# ---------------------------------------------------------------- refusals

def test_missing_corner_report(tmp_path):
    paths = write_run(tmp_path, corner_text("1.0", "0.1"), corner_text("1.0", "0.1"))
    paths["fast"].unlink()
    assert "no such file" in script_runs.refusal(SCRIPT, *arguments(paths))


def test_missing_route_metrics(tmp_path):
    paths = write_run(tmp_path, corner_text("1.0", "0.1"), corner_text("1.0", "0.1"))
    paths["route"].unlink()
    assert "no such file" in script_runs.refusal(SCRIPT, *arguments(paths))


@pytest.mark.parametrize("line", ["worst slack max 1.2.3", "worst slack max", "worst slack max INF",
                                  "worst slack maximum 1.0"])
def test_garbled_slack_line(tmp_path, line):
    slow = corner_text("1.0", "0.1").replace("worst slack max 1.0", line)
    paths = write_run(tmp_path, slow, corner_text("1.0", "0.1"))
    script_runs.refusal(SCRIPT, *arguments(paths))


def test_missing_hold_slack(tmp_path):
    fast = corner_text("1.0", "0.1").replace("worst slack min 0.1\n", "")
    paths = write_run(tmp_path, corner_text("1.0", "0.1"), fast)
    assert "worst slack min" in script_runs.refusal(SCRIPT, *arguments(paths))


def test_garbled_count(tmp_path):
    paths = write_run(tmp_path, corner_text("1.0", "0.1", slew="x"), corner_text("1.0", "0.1"))
    script_runs.refusal(SCRIPT, *arguments(paths))


def test_unconstrained_endpoints(tmp_path):
    slow = "Warning: There are 2 unconstrained endpoints.\n" + corner_text("1.0", "0.1")
    paths = write_run(tmp_path, slow, corner_text("1.0", "0.1"))
    assert "incomplete" in script_runs.refusal(SCRIPT, *arguments(paths))


def test_route_metric_absent(tmp_path):
    route = {"detailedroute__route__drc_errors": 0}
    paths = write_run(tmp_path, corner_text("1.0", "0.1"), corner_text("1.0", "0.1"), route=route)
    assert "antenna" in script_runs.refusal(SCRIPT, *arguments(paths))


def test_empty_klayout_count(tmp_path):
    paths = write_run(tmp_path, corner_text("1.0", "0.1"), corner_text("1.0", "0.1"), klayout="")
    script_runs.refusal(SCRIPT, *arguments(paths))
