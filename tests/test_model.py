# ------------------------------------------------------------------
# test_model.py  known answers of the model and its bench
# ------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

BASE = {
    "vcm": 0.9, "temp_c": 27.0, "c_sample": 2e-12, "c_parasitic": 0.05e-12,
    "gain_m800": 1e9, "gain_m500": 1e9, "gain_0": 1e9, "gain_p500": 1e9, "gain_p800": 1e9,
}


def table(path, fc=20e6, pm=88.5, slew=1.0, **changes):
    rows = dict(BASE)
    for gain in (1, 2, 4, 8):
        rows.update({f"fc_g{gain}": fc, f"pm_g{gain}": pm, f"beta_g{gain}": 1 / (gain + 0.1),
                     f"gm_g{gain}": 2e-3, f"slew_g{gain}": slew})
    rows.update(changes)
    path.write_text("# test table\n" + "".join(f"{key} {value:.9g}\n" for key, value in rows.items()))
    return path


@pytest.fixture(scope="module")
def step_binary(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "step.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(binary), str(ROOT / "model" / "model_step_tb.sv"),
                    str(ROOT / "model" / "pga_model.sv")], check=True, capture_output=True)
    return binary


def run_step(binary, table_path, gain=2):
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_table={table_path}", "+model_noise=0",
                             f"+gain={gain}"], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return result, figures


# ---------------------------------------------------------------- model

@pytest.mark.parametrize("fc", [20e6, 10e6])
def test_first_order_settling(step_binary, tmp_path, fc):
    # No slew limit: the overdamped two-pole step error at 80 ns, from the
    # roots of s^2 + wp s + wp wu with the table's crossover and margin.
    _, figures = run_step(step_binary, table(tmp_path / "t.tbl", fc=fc))
    wc = 2 * math.pi * fc
    wp = wc / math.tan(math.radians(90 - 88.5))
    wu = wc * math.sqrt(1 + (wc / wp) ** 2)
    slow = (wp - math.sqrt(wp ** 2 - 4 * wp * wu)) / 2
    fast = (wp + math.sqrt(wp ** 2 - 4 * wp * wu)) / 2
    t = 80e-9
    expected = 100 * (fast * math.exp(-slow * t) - slow * math.exp(-fast * t)) / (fast - slow)
    assert figures["err_pct"] == pytest.approx(expected, rel=0.03)


def test_static_gain_error(step_binary, tmp_path):
    # A beta = 100 / 2.1 gives vout = 0.8 (A beta) / (1 + A beta)
    gains = {name: 100.0 for name in ("gain_m800", "gain_m500", "gain_0", "gain_p500", "gain_p800")}
    _, figures = run_step(step_binary, table(tmp_path / "t.tbl", **gains))
    loop = 100 / 2.1
    assert figures["vout_final"] == pytest.approx(0.8 * loop / (1 + loop), abs=2e-5)


def test_slew_limit_delays_settling(step_binary, tmp_path):
    # 20 uA into C_L = beta gm / wu (15.9 pF at gain 2) slews 0.8 V in
    # about 0.6 us, so the 80 ns sample is far from settled
    _, fast = run_step(step_binary, table(tmp_path / "a.tbl"))
    _, slow = run_step(step_binary, table(tmp_path / "b.tbl", slew=20e-6))
    assert slow["err_pct"] > 50 > fast["err_pct"]


def test_missing_entry_fails(step_binary, tmp_path):
    path = table(tmp_path / "t.tbl")
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("gm_g4")))
    result, figures = run_step(step_binary, path)
    assert result.returncode != 0 or "err_pct" not in figures


def test_missing_table_fails(step_binary, tmp_path):
    result, figures = run_step(step_binary, tmp_path / "none.tbl")
    assert result.returncode != 0 or "err_pct" not in figures


# ---------------------------------------------------------------- bench

def test_figures_are_read():
    figures = model.read_figures(["pm_deg = 84.5", "noise", "fc_mhz = 2.1e1"], ("pm_deg", "fc_mhz"), "t")
    assert figures == {"pm_deg": 84.5, "fc_mhz": 21.0}


@pytest.mark.parametrize("lines", [["pm_deg = 84.5"], ["pm_deg = 84.5", "fc_mhz = "],
                                   ["pm_deg = 84.5", "fc_mhz = nan"], ["pm_deg = 84.5", "fc_mhz = abc"]])
def test_missing_or_garbled_figures_fail(lines):
    with pytest.raises(model.BenchError):
        model.read_figures(lines, ("pm_deg", "fc_mhz"), "t")


def test_table_from_figures():
    loops = {}
    for gain in (1, 2, 4, 8):
        loops[gain] = {"pm_deg": 80.0 + gain, "fc_mhz": 40.0 / gain, "beta": 0.5 if gain == 2 else 0.3,
                       "gm_ms": 2.0, "slew_up_ua": -200.0, "slew_down_ua": 220.0, "c_sample_pf": 2.0,
                       "gain_db": 66.0, "gain_p250_db": 60.0, "gain_m250_db": 54.0,
                       "gain_p400_db": 40.0, "gain_m400_db": 46.0}
    env = {"SIGNOFF_TEMP": "85"}
    rows = dict(model.build_table({"vout_cm80": 0.81}, loops, env))
    assert rows["fc_g4"] == pytest.approx(10e6)
    assert rows["pm_g8"] == pytest.approx(88.0)
    assert rows["slew_g2"] == pytest.approx(210e-6)
    assert rows["gm_g1"] == pytest.approx(2e-3)
    assert rows["gain_0"] == pytest.approx(10 ** (66 / 20))
    assert rows["gain_p500"] == pytest.approx(1000.0)
    assert rows["gain_m500"] == pytest.approx(10 ** (54 / 20))
    assert rows["gain_p800"] == pytest.approx(100.0)
    assert rows["c_parasitic"] == 0.0
    assert rows["temp_c"] == 85.0
    assert rows["vcm"] == 0.81


def test_deck_includes_are_written_out(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "top.sp").write_text("* top\n.include $ROOT/benches/part.inc\n.end\n")
    (tmp_path / "benches" / "part.inc").write_text("* part\nr1 a $ROOT/b 1k\n")
    monkeypatch.setattr(model, "ROOT", str(tmp_path))
    lines = model.expand(str(tmp_path / "benches" / "top.sp"))
    assert lines == ["* top", "* part", f"r1 a {tmp_path}/b 1k", ".end"]


def test_missing_include_fails(tmp_path, monkeypatch):
    (tmp_path / "top.sp").write_text("* top\n.include $ROOT/none.inc\n")
    monkeypatch.setattr(model, "ROOT", str(tmp_path))
    with pytest.raises(model.BenchError):
        model.expand(str(tmp_path / "top.sp"))


def test_swing_gone_astray_fails():
    figures = {"gain_db": 69.3, "gain_p250_db": 68.4, "gain_m250_db": 68.4,
               "gain_p400_db": -131.8, "gain_m400_db": 65.2}
    with pytest.raises(model.BenchError):
        model.check_swing(figures)
    figures["gain_p400_db"] = 65.2
    model.check_swing(figures)
