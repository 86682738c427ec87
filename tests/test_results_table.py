# ------------------------------------------------------------------
# test_results_table.py  README results from a sign-off run
# ------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "results_table.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import results_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling error | at most 0.05 | 0.02 | % | slow gain=2.0 | 0.001 | 0.02 | met on the schematic |
"""
README = """# title

<!-- results: typed out by tools/results_table.py, do not edit -->
old text
<!-- results end -->

## next
"""


def make_run(folder, runs, simulated=2.5):
    for bench, run, seconds in runs:
        path = folder / "spec" / bench / run
        path.mkdir(parents=True)
        text = "other line\n"
        if simulated is not None:
            text += f"sim_us = {simulated}\n"
        if seconds is not None:
            text += f"Total analysis time (seconds) = {seconds}\n"
        (path / "run.log").write_text(text)


def call(tmp_path, runs, table=TABLE, readme=README):
    make_run(tmp_path / "runs", runs)
    (tmp_path / "table.md").write_text(table)
    (tmp_path / "README.md").write_text(readme)
    return subprocess.run(
        [sys.executable, TOOL, "--table", str(tmp_path / "table.md"),
         "--runs", str(tmp_path / "runs"), "--readme", str(tmp_path / "README.md"),
         "--name", "the CI run"],
        capture_output=True, text=True)


def test_known_times(tmp_path):
    result = call(tmp_path, [("settle", "typical", 30.5), ("settle", "slow", 61.0)])
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "README.md").read_text()
    assert "| settle | 2 | 2.5 | 61 | 92 |" in text
    assert "old text" not in text
    assert "## next" in text
    assert "0.02 | % | slow gain=2.0" in text


@pytest.mark.parametrize("order", [(10.0, 200.0), (200.0, 10.0)])
def test_longest_run_in_both_orders(tmp_path, order):
    runs = [("thd", "a", order[0]), ("thd", "b", order[1])]
    make_run(tmp_path, runs)
    assert results_table.cpu_times(str(tmp_path))["thd"] == (200.0, 210.0, 2, 2.5)


def test_missing_simulated_time_fails(tmp_path):
    make_run(tmp_path, [("wake", "typical", 5.0)], simulated=None)
    with pytest.raises(SystemExit, match="no simulated time"):
        results_table.cpu_times(str(tmp_path))


def test_missing_cpu_line_fails(tmp_path):
    result = call(tmp_path, [("wake", "typical", None)])
    assert result.returncode != 0
    assert "no CPU time" in result.stderr


def test_garbled_table_fails(tmp_path):
    result = call(tmp_path, [("wake", "typical", 5.0)], table="| Row | x |\nnot a table\n")
    assert result.returncode != 0
    assert "results_table" in result.stderr


def test_missing_markers_fail(tmp_path):
    result = call(tmp_path, [("wake", "typical", 5.0)], readme="# no markers\n")
    assert result.returncode != 0
    assert "markers" in result.stderr


def test_missing_run_folder_fails(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    (tmp_path / "README.md").write_text(README)
    result = subprocess.run(
        [sys.executable, TOOL, "--table", str(tmp_path / "table.md"),
         "--runs", str(tmp_path / "none"), "--readme", str(tmp_path / "README.md"),
         "--name", "x"], capture_output=True, text=True)
    assert result.returncode != 0


def test_command_bench_sums_its_ngspice_logs(tmp_path):
    make_run(tmp_path, [("settle", "typical", 30.0)])
    run = tmp_path / "spec" / "model" / "typical"
    run.mkdir(parents=True)
    (run / "command.log").write_text("agree_pct = 0.001\n")
    (run / "step.log").write_text("sim_us = 3.4\nTotal analysis time (seconds) = 100\n")
    (run / "loop_g1.log").write_text("Total analysis time (seconds) = 1\nsim_us = 1.5\n"
                                     "Total analysis time (seconds) = 40\n")
    (run / "model_step.log").write_text("err_pct = 0.001\n")
    flow = tmp_path / "spec" / "flow" / "typical"
    flow.mkdir(parents=True)
    (flow / "command.log").write_text("violations = 0\n")
    times = results_table.cpu_times(str(tmp_path))
    assert times["model"] == (140.0, 140.0, 1, pytest.approx(4.9))
    assert "flow" not in times
