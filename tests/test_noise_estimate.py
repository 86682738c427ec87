# -----------------------------------------------------------------------------
# test_noise_estimate.py - known answers and refusals of noise_estimate.py
# -----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

import script_runs

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "noise_estimate.py"
CASES  = ROOT / "tests" / "cases"
GROUPS = "pair=*xmin*,load=*xmn[34]*"


def run(path, *options):
    return script_runs.run(SCRIPT, path, *options)


def figures(path, *options):
    return script_runs.figures(SCRIPT, path, *options)


def refusal(path, *options):
    return script_runs.refusal(SCRIPT, path, *options)


# ---------------------------------------------------------------- known answers

def test_ktc_at_2pf_and_300k():
    values = figures(CASES / "noise_ktc_2p.txt")
    assert values["ktc_uv"] == pytest.approx(70.50, abs=0.01)
    assert round(values["ktc_uv"]) == 71
    assert values["ota_uv"] == pytest.approx(50.0, rel=1e-6)
    assert values["vin_uvrms"] == pytest.approx(math.hypot(70.50, 50.0), abs=0.01)


def test_doubling_c_total():
    small = figures(CASES / "noise_ktc_2p.txt")["ktc_uv"]
    large = figures(CASES / "noise_ktc_4p.txt")["ktc_uv"]
    assert large / small == pytest.approx(math.sqrt(4.4 / 2.4) / 2, rel=1e-4)


def test_gain_2_against_gain_4():
    gain_2 = figures(CASES / "noise_ktc_2p.txt")
    gain_4 = figures(CASES / "noise_gain_4.txt")
    assert gain_2["ota_uv"] == pytest.approx(50.0, rel=1e-6)
    assert gain_4["ota_uv"] == pytest.approx(25.0, rel=1e-6)
    assert gain_4["ktc_uv"] == gain_2["ktc_uv"]
    assert gain_4["vin_uvrms"] == pytest.approx(math.hypot(gain_4["ktc_uv"], 25.0), rel=1e-5)


@pytest.mark.parametrize("case, pair, load", [
    ("noise_pair_heavy.txt", 88.889, 9.877),
    ("noise_load_heavy.txt", 9.877, 88.889),
])
def test_group_shares_both_orders(case, pair, load):
    values = figures(CASES / case, "--groups", GROUPS)
    assert values["group_pair_pct"] == pytest.approx(pair, abs=0.001)
    assert values["group_load_pct"] == pytest.approx(load, abs=0.001)
    assert values["group_other_pct"] == pytest.approx(1.235, abs=0.001)
    shares = [value for name, value in values.items() if name.startswith("group_")]
    assert sum(shares) == pytest.approx(100, abs=1e-3)


def test_first_matching_group_wins():
    values = figures(CASES / "noise_pair_heavy.txt", "--groups", "any=m.*," + GROUPS)
    assert values["group_any_pct"] == pytest.approx(98.765, abs=0.001)
    assert values["group_pair_pct"] == 0
    assert values["group_load_pct"] == 0


def test_unmatched_groups_are_counted_and_named():
    values = figures(CASES / "noise_pair_heavy.txt", "--groups", "gone=*xq*," + GROUPS + ",lost=*xz*")
    assert values["groups_unmatched"] == 2
    assert values["group_gone_pct"] == 0
    result = run(CASES / "noise_pair_heavy.txt", "--groups", "gone=*xq*," + GROUPS + ",lost=*xz*")
    assert "gone, lost" in result.stderr
    assert figures(CASES / "noise_pair_heavy.txt", "--groups", GROUPS)["groups_unmatched"] == 0


def test_generators_are_not_counted_twice():
    values = figures(CASES / "noise_ktc_2p.txt", "--groups", "nfet=*nfet*")
    assert values["group_nfet_pct"] == pytest.approx(64.0, abs=1e-3)
    assert values["group_other_pct"] == pytest.approx(36.0, abs=1e-3)


def test_device_sum_just_inside_limit():
    assert figures(CASES / "noise_near_limit.txt")["ota_uv"] == pytest.approx(50.0)


# ---------------------------------------------------------------- refusals

def test_missing_file():
    assert "no such file" in refusal(CASES / "noise_absent.txt")


def test_missing_figure():
    assert "missing c_p" in refusal(CASES / "noise_missing_cp.txt")


def test_garbled_line():
    assert "noise_garbled.txt:9: expected 'name = value'" in refusal(CASES / "noise_garbled.txt")


def test_empty_value():
    assert "noise_empty_value.txt:16: cannot read the value of temp_c" in refusal(
        CASES / "noise_empty_value.txt")


def test_zero_capacitance():
    assert "c_total must be positive" in refusal(CASES / "noise_zero_cap.txt")


def test_negative_capacitance():
    assert "c_p must be positive" in refusal(CASES / "noise_negative_cap.txt")


def test_device_sum_outside_limit():
    assert "+5.3 %" in refusal(CASES / "noise_disagree.txt")


def test_no_device_totals():
    assert "no device totals" in refusal(CASES / "noise_no_devices.txt")


@pytest.mark.parametrize("spec", ["pair", "pair=", "=*xmin*", "2pair=*xmin*"])
def test_garbled_group_spec(spec):
    assert "--groups" in refusal(CASES / "noise_ktc_2p.txt", "--groups", spec)


# ---------------------------------------------------------------- ngspice and the kit

def test_ngspice_deck_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT", "")
    kit = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert pdk_root and kit.is_file(), f"SKY130 models not found at {kit}"

    deck = CASES / "noise_cs_stage.spice"
    simulation = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path,
                                capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    fresh = tmp_path / "noise_cs_stage.txt"

    values = figures(fresh, "--groups", "nfet=*nfet*,pfet=*pfet*,resistor=r.*")
    assert values["group_other_pct"] == 0
    assert values["group_nfet_pct"] > values["group_pfet_pct"] > values["group_resistor_pct"] > 0
    assert values["ktc_uv"] == pytest.approx(70.52, abs=0.01)

    # Committed copy matches a fresh run
    committed = figures(CASES / "noise_cs_stage.txt", "--groups", "nfet=*nfet*,pfet=*pfet*,resistor=r.*")
    assert committed == pytest.approx(values, rel=1e-5)
