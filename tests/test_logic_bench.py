# -----------------------------------------------------------------------------
# test_logic_bench.py - known answers and refusals of run_logic.sh
# -----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
FAULTS  = ROOT / "tests" / "faults"
FOLDERS = ["rtl", "model", "tests/logic", "tests/stage"]


def project_copy(tmp_path, patch=None):
    """The sources that the logic bench reads, copied and optionally patched."""
    copy = tmp_path / "project"
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, copy / folder)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    return copy


def run(copy, *parts):
    return subprocess.run(["bash", str(copy / "tests" / "stage" / "run_logic.sh"),
                           str(copy.parent / "build"), *parts],
                          capture_output=True, text=True)


def figure(result, name):
    lines = [line for line in result.stdout.splitlines() if line.startswith(name + " = ")]
    assert len(lines) == 1, result.stdout
    return int(lines[0].split(" = ")[1])


# ---------------------------------------------------------------- reset test

def test_reset_outputs_known(tmp_path):
    result = run(project_copy(tmp_path), "reset")
    assert result.returncode == 0, result.stdout
    assert figure(result, "unknown_outputs") == 0
    assert "UNKNOWN" not in result.stdout


def test_reset_counts_unreset_ready(tmp_path):
    result = run(project_copy(tmp_path, "seq_ready_unreset.patch"), "reset")
    assert result.returncode == 0, result.stdout
    assert figure(result, "unknown_outputs") == 1
    assert "UNKNOWN 41 ns first pd: ready = x" in result.stdout


def test_reset_missing_source_fails(tmp_path):
    copy = project_copy(tmp_path)
    (copy / "rtl" / "seq.sv").unlink()
    result = run(copy, "reset")
    assert result.returncode != 0
    assert "unknown_outputs =" not in result.stdout


# ---------------------------------------------------------------- stage bench

# The six skewed changes each return two p1 edges late, and nothing else
# fails.
def test_stage_catches_skew_reload_dropped(tmp_path):
    result = run(project_copy(tmp_path, "skew_reload_dropped.patch"), "stage")
    assert result.returncode == 0, result.stdout
    late = [line for line in result.stdout.splitlines()
            if line.startswith("FAIL") and "ready returned 9 p1 edges" in line]
    assert len(late) == 6, result.stdout
    assert figure(result, "failures") == 6


def test_stage_missing_model_fails(tmp_path):
    copy = project_copy(tmp_path)
    (copy / "model" / "pga_model.sv").unlink()
    result = run(copy, "stage")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_stage_missing_table_fails(tmp_path):
    copy = project_copy(tmp_path)
    (copy / "model" / "tables" / "typical.tbl").unlink()
    result = run(copy, "stage")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_unknown_part_fails(tmp_path):
    result = run(project_copy(tmp_path), "nopart")
    assert result.returncode != 0
