# -----------------------------------------------------------------------------
# test_fold_parallel.py - tests of tools/fold_parallel.py on small netlists
# -----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
sys.path.insert(0, TOOLS)
import fold_parallel  # noqa: E402
from fold_parallel import FoldError, fold  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def netlist(*body):
    return ["* cell, extracted by Magic\n", ".subckt cell a b g vss vdd\n"] \
        + [line + "\n" for line in body] + [".ends cell\n"]


def devices(text):
    return [line.split() for line in text if line.startswith("X")]


def params(words):
    return dict(w.split("=", 1) for w in words[6:])


def test_swapped_finger_folds_with_its_areas():
    # the second finger has drain and source swapped, and its areas with them
    text = fold(netlist(
        f"X0 a g b vss {NFET} ad=1 pd=4 as=2 ps=6 w=1 l=0.5",
        f"X1 b g a vss {NFET} ad=2 pd=6 as=1 ps=4 w=1 l=0.5"))
    (dev,) = devices(text)
    assert params(dev)["m"] == "2"
    # the kit scales the mismatch sigma by 1/sqrt(mult)
    assert params(dev)["mult"] == "2"
    got = params(dev)
    # the kept orientation is a as drain: ad=1 at a
    assert dev[1:5] == ["a", "g", "b", "vss"]
    assert (got["ad"], got["as"], got["pd"], got["ps"]) == ("1", "2", "4", "6")
    assert "2 transistors in 1 instances" in text[0]


def test_unequal_areas_stay_apart_in_both_orders():
    for first, second in (("ad=1", "ad=3"), ("ad=3", "ad=1")):
        text = fold(netlist(
            f"X0 a g b vss {NFET} {first} pd=4 as=2 ps=6 w=1 l=0.5",
            f"X1 a g b vss {NFET} {second} pd=4 as=2 ps=6 w=1 l=0.5",
            f"X2 a g b vss {NFET} {second} pd=4 as=2 ps=6 w=1 l=0.5"))
        found = {params(d)["ad"]: params(d)["m"] for d in devices(text)}
        assert found == {first[3:]: "1", second[3:]: "2"}


def test_other_gate_bulk_width_or_model_stay_apart():
    text = fold(netlist(
        f"X0 a g b vss {NFET} w=1 l=0.5",
        f"X1 a vdd b vss {NFET} w=1 l=0.5",
        f"X2 a g b vdd {NFET} w=1 l=0.5",
        f"X3 a g b vss {NFET} w=2 l=0.5",
        f"X4 a g b vss {PFET} w=1 l=0.5"))
    assert [params(d)["m"] for d in devices(text)] == ["1"] * 5


def test_other_lines_copied_in_place():
    body = (f"X0 a g b vss {NFET} w=1 l=0.5",
            "X1 a b vss sky130_fd_pr__cap_var_lvt w=3 l=1",
            f"X2 b g a vss {NFET} w=1 l=0.5",
            "X3 a b sky130_fd_pr__cap_mim_m3_1 l=31 w=31",
            "Cw0 a vss 1.5e-15")
    text = fold(netlist(*body))
    assert text[1:] == ["* cell, extracted by Magic", ".subckt cell a b g vss vdd",
                        f"X0 a g b vss {NFET} l=0.5 w=1 mult=2 m=2",
                        body[1], body[3], body[4], ".ends cell"]


def test_continuation_lines_are_joined():
    text = fold(netlist(f"X0 a g b vss {NFET} ad=1 pd=4", "+ as=2 ps=6 w=1 l=0.5",
                        f"X1 a g b vss {NFET} ad=1 pd=4 as=2 ps=6 w=1 l=0.5"))
    (dev,) = devices(text)
    assert params(dev)["m"] == "2"


@pytest.mark.parametrize("body, says", [
    ((f"X0 a g b vss {NFET} w=1 l=0.5 m=2",), "already multiplied"),
    ((f"X0 a g b vss {NFET} w=1 garbled l=0.5",), "without '='"),
    ((f"X0 a g b vss {NFET} l=0.5",), "without w"),
    ((f"X0 a g b vss {NFET} w=1 w=2 l=0.5",), "twice"),
    (("Cw0 a vss 1e-15",), "no transistor"),
])
def test_bad_netlists_fail(body, says):
    with pytest.raises(FoldError, match=says):
        fold(netlist(*body))


def test_no_subcircuit_or_no_ends_fails():
    with pytest.raises(FoldError, match="0 subcircuits"):
        fold([f"X0 a g b vss {NFET} w=1 l=0.5\n"])
    with pytest.raises(FoldError, match="no .ends"):
        fold(netlist(f"X0 a g b vss {NFET} w=1 l=0.5")[:-1])


def test_missing_file_fails(tmp_path):
    script = os.path.join(TOOLS, "fold_parallel.py")
    result = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "fold_parallel:" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_folded_file(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("".join(netlist(f"X0 a g b vss {NFET} w=1 l=0.5",
                                      f"X1 b g a vss {NFET} w=1 l=0.5")))
    out = tmp_path / "out.spice"
    assert fold_parallel.main(["fold", str(source), str(out)]) == 0
    text = out.read_text().splitlines()
    assert text[0].startswith("* folded by tools/fold_parallel.py")
    assert [params(d)["m"] for d in devices(text)] == ["2"]
