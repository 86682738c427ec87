# ------------------------------------------------------------------
# test_datasheet.py  datasheet tables, readers and waveform figures
# ------------------------------------------------------------------
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
TOOL  = ROOT / "tools" / "datasheet.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402
import datasheet_plots  # noqa: E402

README = """# noasettle-pga

### Effect of the clock-feedthrough compensation

These come from `make cffc` at tt, 1.8 V and 27 C on commit 1234abc, with ota_core extracted.

| Gain | With the kick (ns) | Plates static (ns) |
|---|---|---|
| 1 | 40.0 | 50.0 |
| 8 | 120.5 | 160.0 |

## 4 Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | Differential input |
| ready | output | High once settled |

## 5 Tools
"""

CROSSINGS = """.. header

==============================
noasettle-pga crossing results
==============================

1 Points and benches
====================

The points are listed below.

.. list-table::
   :header-rows: 1

   * - Point
     - Reason
   * - ss_1v62_27
     - between slow and slow_hot

2 Results
=========

Every figure below comes from one run of ``make crossings`` on commit
abc1234 (2026-01-02).

.. list-table::
   :header-rows: 1

   * - Point
     - Settle (%)
   * - ss_1v62_27
     - 0.012

3 Failures
==========

None.
"""


# ---------------------------------------------------------------- fixtures

def make_run(folder, values="datasheet_values.csv", extracted=("ota_core",), name="noasettle"):
    run = folder / name
    (run / "spec").mkdir(parents=True)
    if values is not None:
        shutil.copy(CASES / values, run / "spec" / "values.csv")
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    for cell in extracted:
        (run / "cells" / cell).mkdir(parents=True)
        (run / "cells" / cell / "flat.spice").write_text("* extracted\n")
    return run


def rows(run):
    return {line["name"]: line for line in datasheet.judge_run(str(run))["rows"]}


# ---------------------------------------------------------------- judged rows

def test_known_worst_margin_and_source(tmp_path):
    judged = rows(make_run(tmp_path))

    settle = judged["settle_g2"]
    assert settle["worst"] == pytest.approx(0.040)
    assert settle["where"] == "slow_hot gain=2"
    assert settle["margin"] == pytest.approx(0.010)
    assert settle["points"] == 4
    assert settle["status"] == "met"
    assert settle["source"] == "extracted ota_core, other cells schematic"

    gain = judged["ota_gain"]
    assert gain["worst"] == pytest.approx(67.5)
    assert gain["where"] == "slow"
    assert gain["margin"] == pytest.approx(1.5)

    thd = judged["thd_g2"]
    assert thd["worst"] == pytest.approx(-70.0)
    assert thd["margin"] == pytest.approx(4.0)

    assert judged["function"]["margin"] == pytest.approx(-1.0)
    assert judged["function"]["status"] == "missed"
    assert judged["settle_g8"]["status"] == "missed (stretch)"
    assert judged["model_agreement"]["source"] == "model"
    assert judged["model_agreement"]["margin"] == pytest.approx(0.01)
    assert judged["flow_setup_slack"]["source"] == "logic"
    assert judged["flow_setup_slack"]["margin"] == pytest.approx(0.5)


def test_row_without_values_is_not_measured(tmp_path):
    judged = rows(make_run(tmp_path))
    assert judged["noise_g2_typical"]["status"] == "not measured"
    assert judged["noise_g2_typical"]["worst"] is None
    assert judged["model_sndr"]["status"] == "not measured (stretch)"


@pytest.mark.parametrize("order", [(0.03, 0.01), (0.01, 0.03)])
def test_worst_in_both_orders(order):
    row = {"name": "settle_g2", "figure": "settle.err_pct", "max": 0.05, "unit": "%"}
    values = [{"row": "settle_g2", "where": f"corner{index}", "value": value, "unit": "%"}
              for index, value in enumerate(order)]
    line, = datasheet.judge([row], values, set(), ["ota_core"])
    assert line["worst"] == 0.03
    assert line["where"] == f"corner{order.index(0.03)}"
    assert line["source"] == "schematic"


@pytest.mark.parametrize("order", [(66.5, 70.0), (70.0, 66.5)])
def test_lowest_is_worst_for_a_minimum(order):
    row = {"name": "ota_gain", "figure": "ota_dc.gain_db", "min": 66, "unit": "dB"}
    values = [{"row": "ota_gain", "where": str(value), "value": value, "unit": "dB"} for value in order]
    line, = datasheet.judge([row], values, {"ota_core"}, ["ota_core"])
    assert line["worst"] == 66.5
    assert line["margin"] == pytest.approx(0.5)
    assert line["source"] == "extracted ota_core"


def test_table_line_of_the_tool(tmp_path):
    run = make_run(tmp_path)
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    result = subprocess.run([sys.executable, str(TOOL), str(run), "--tables"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    line = next(text for text in result.stdout.splitlines() if text.startswith("| `settle_g2` |"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[2:8] == ["at most 0.05", "0.04", "%", "slow_hot gain=2", "+0.01", "4"]
    assert "not measured here" in result.stdout
    assert "`function` misses its limit by 1 %" in result.stdout


# ---------------------------------------------------------------- refused inputs

@pytest.mark.parametrize("values, message", [
    (None, "no values file"),
    ("datasheet_values_garbled.csv", "is not a number"),
    ("datasheet_values_short.csv", "4 fields"),
    ("datasheet_values_columns.csv", "header"),
    ("datasheet_values_unit.csv", "unit"),
    ("datasheet_values_unknown.csv", "not in the specification"),
])
def test_bad_values_fail(tmp_path, values, message):
    run = make_run(tmp_path, values=values)
    result = subprocess.run([sys.executable, str(TOOL), str(run), "--tables"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_run_without_the_drawn_core_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="extracted no cell"):
        datasheet.judge_run(str(make_run(tmp_path, extracted=())))


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such run folder"):
        datasheet.judge_run(str(tmp_path / "noasettle"))


def test_missing_report_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report"):
        datasheet.judge_run(str(run))


def test_unknown_configuration_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such configuration"):
        datasheet.judge_run(str(make_run(tmp_path, name="nokit")))


# ---------------------------------------------------------------- documents read

def test_readme_tables(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(README)
    readme = datasheet.read_readme(str(path))
    assert readme["cffc"] == [(1, 40.0, 50.0), (8, 120.5, 160.0)]
    assert readme["cffc_run"] == "`make cffc` at tt, 1.8 V and 27 C on commit 1234abc, with ota_core extracted"
    assert readme["pins"] == [["inp, inn", "input", "Differential input"], ["ready", "output", "High once settled"]]


@pytest.mark.parametrize("broken", ["## 4 Pins", "| 8 | 120.5 | 160.0 |", "on commit 1234abc"])
def test_readme_without_a_part_fails(tmp_path, broken):
    path = tmp_path / "README.md"
    replacement = "| 8 | 120.5 |" if broken.startswith("|") else ""
    path.write_text(README.replace(broken, replacement))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_readme(str(path))


def test_crossing_tables(tmp_path):
    path = tmp_path / "crossings.rst"
    path.write_text(CROSSINGS)
    crossings = datasheet.read_crossings(str(path))
    assert crossings["points"] == [["Point", "Reason"], ["ss_1v62_27", "between slow and slow_hot"]]
    (before, table), = crossings["results"]
    assert table == [["Point", "Settle (%)"], ["ss_1v62_27", "0.012"]]
    assert before.startswith("Every figure below")
    assert (crossings["commit"], crossings["date"]) == ("abc1234", "2026-01-02")


def test_ragged_crossing_table_fails(tmp_path):
    path = tmp_path / "crossings.rst"
    path.write_text(CROSSINGS.replace("     - 0.012\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="ragged"):
        datasheet.read_crossings(str(path))


def test_thd_record_of_the_configuration():
    config = datasheet.read_config(str(ROOT / "signoff" / "noasettle.toml"))
    record = datasheet.thd_record(config)
    assert record["samples"] == 64 and record["cycles"] == 7
    assert record["period"] == pytest.approx(200e-9)


# ---------------------------------------------------------------- waveforms

def test_settle_error_of_an_exponential(tmp_path):
    times = np.linspace(0, 1000e-9, 20001)
    tau = 10e-9
    vout = np.where(times < 100e-9, 0.0, -0.8 * (1 - np.exp(-(times - 100e-9) / tau)))
    p2 = 1.8 * np.clip((times - 99.9e-9) / 0.2e-9, 0, 1) * np.clip((700.1e-9 - times) / 0.2e-9, 0, 1)
    path = tmp_path / "wave.txt"
    rows = [f"{t:.12e} {v:.12e} 0.9 {p:.12e}" for t, v, p in zip(times, vout, p2)]
    path.write_text("time vout vocm p2\n" + "\n".join(rows) + "\n")
    columns, result = datasheet_plots.judged_phase(str(path))
    assert result["final"] == pytest.approx(-0.8, rel=1e-6)
    assert result["err_pct"] == pytest.approx(100 * np.exp(-8), rel=1e-3)
    path.write_text("time vout vocm p2\n0 0 0.9 0\n1e-9 0 0.9 0\n")
    with pytest.raises(datasheet.DatasheetError, match="0 judged amplify phases"):
        datasheet_plots.judged_phase(str(path))


def test_spectrum_levels():
    samples = np.arange(64)
    record = np.sin(2 * np.pi * 7 * samples / 64) + 0.01 * np.sin(2 * np.pi * 14 * samples / 64)
    levels = datasheet_plots.spectrum(record, 7)
    assert levels[7] == pytest.approx(0.0)
    assert levels[14] == pytest.approx(-40.0, abs=0.01)
    assert levels[3] < -200


def test_printed_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("thd_dbc = -89.5\nsome other line\nsfdr_dbc = 91\n")
    figures = datasheet_plots.read_figures(str(path))
    assert datasheet_plots.need(figures, ["thd_dbc", "sfdr_dbc"], str(path)) == [-89.5, 91.0]
    with pytest.raises(datasheet.DatasheetError, match="no vin_uvrms"):
        datasheet_plots.need(figures, ["vin_uvrms"], str(path))
    path.write_text("thd_dbc = minus\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet_plots.read_figures(str(path))


def test_schematic_cells_from_the_log(tmp_path):
    log = tmp_path / "settle.log"
    log.write_text("Not a sign-off. Schematic of switches, cap_array; runs in build/x/spec\n")
    assert datasheet_plots.schematic_cells(str(log)) == ["cap_array", "switches"]
    assert datasheet_plots.cells_text(["cap_array", "switches"], ["ota_core", "cap_array", "switches"]) \
        == "ota_core extracted, other cells schematic"
    log.write_text("no such line\n")
    with pytest.raises(datasheet.DatasheetError, match="Schematic of"):
        datasheet_plots.schematic_cells(str(log))


def test_missing_plot_runs_fail(tmp_path):
    config = datasheet.read_config(str(ROOT / "signoff" / "noasettle.toml"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet_plots.collect(str(tmp_path), datasheet.thd_record(config), config["library"]["cells"])


# ---------------------------------------------------------------- folder names

def test_folder_named_relative_to_its_checkout(tmp_path):
    other = tmp_path / "clone"
    (other / "build" / "signoff").mkdir(parents=True)
    subprocess.run(["git", "init", "-q", str(other)], check=True)
    shown = datasheet.shown_path(str(other / "build" / "signoff"), root=str(ROOT))
    assert shown == "build/signoff"
    assert datasheet.shown_path(str(ROOT / "build" / "x"), root=str(ROOT)) == "build/x"


def test_folder_in_no_checkout_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="in no other"):
        datasheet.shown_path(str(tmp_path), root=str(ROOT))


# ---------------------------------------------------------------- row notes

def test_row_notes_below_their_run(tmp_path):
    run = datasheet.judge_run(str(make_run(tmp_path)))
    text = datasheet.run_section(1, run, root=str(tmp_path))
    assert datasheet.ROW_NOTES["ota_gain"] in text
    assert datasheet.ROW_NOTES["wake_error"] in text

    run["rows"] = [line for line in run["rows"] if line["name"] != "wake_error"]
    assert datasheet.ROW_NOTES["wake_error"] not in datasheet.run_section(1, run, root=str(tmp_path))
