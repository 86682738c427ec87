# -----------------------------------------------------------------------------
# test_judge.py - tests of benches/judge.py on records with known answers
# -----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import judge  # noqa: E402
from measure_io import MeasureError  # noqa: E402

NS = 1e-9
VDD = 1.8


# ---------------------------------------------------------------- records

def record(phases, end, ready=(), pd=(), step=0.5 * NS, cm=0.9):
    """A record of amplify phases.

    phases: (start, length, final, err_pct, cm80) in ns, V and percent; the
    output settles exponentially so that it is err_pct off at 80 ns, and the
    common mode moves linearly to cm80 at 80 ns and back to cm at the end.
    ready and pd: (time, level) steps in ns.
    """
    time = np.arange(0.0, end * NS, step)
    vout = np.zeros_like(time)
    vocm = np.full_like(time, cm)
    p2 = np.zeros_like(time)
    for start, length, final, err, cm80 in phases:
        inside = (time >= start * NS) & (time < (start + length) * NS)
        p2 += VDD * np.clip((time - (start - 0.1) * NS) / (0.2 * NS), 0, 1) \
            * np.clip(((start + length + 0.1) * NS - time) / (0.2 * NS), 0, 1)
        tau = 80 * NS / math.log(100 / err)
        since = time[inside] - start * NS
        vout[inside] = final * (1 - np.exp(-since / tau))
        vocm[inside] = cm + (cm80 - cm) * since / (80 * NS)
    columns = {"time": time, "vout": vout, "vocm": vocm, "p2": p2}
    for name, steps in (("ready", ready), ("pd", pd)):
        if steps:
            level = np.zeros_like(time)
            for at, value in steps:
                level[time >= at * NS] = value
            columns[name] = level
    return columns


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


def figures(tmp_path, columns, *options):
    path = write(tmp_path / "record.txt", columns)
    parser_args = [path] + list(options)
    printed = {}
    import io
    from contextlib import redirect_stdout
    out = io.StringIO()
    with redirect_stdout(out):
        assert judge.main(parser_args) == 0
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def normal(start, final=0.4):
    return (start, 98.5, final, 1.0, 0.9)


# ---------------------------------------------------------------- settle mode

def test_known_error_each_sign(tmp_path):
    phases = [normal(99.5), normal(299.5, -0.4),
              (499.5, 500, 0.8, 0.03, 0.9), (1101.0, 500, -0.8, 0.04, 0.9)]
    got = figures(tmp_path, record(phases, 1620), "--phases", "2", "--both-signs")
    assert got["err1_pct"] == pytest.approx(0.03, rel=2e-3)
    assert got["err2_pct"] == pytest.approx(0.04, rel=2e-3)
    assert got["err_pos_pct"] == pytest.approx(0.03, rel=2e-3)
    assert got["err_neg_pct"] == pytest.approx(0.04, rel=2e-3)
    assert got["err_pct"] == pytest.approx(0.04, rel=2e-3)
    assert got["vout1_final"] == pytest.approx(0.8, rel=1e-4)
    assert got["vout2_final"] == pytest.approx(-0.8, rel=1e-4)


def test_worst_in_other_order(tmp_path):
    phases = [(499.5, 500, 0.8, 0.045, 0.9), (1101.0, 500, -0.8, 0.02, 0.9)]
    got = figures(tmp_path, record(phases, 1620), "--phases", "2", "--both-signs")
    assert got["err_pos_pct"] == pytest.approx(0.045, rel=2e-3)
    assert got["err_neg_pct"] == pytest.approx(0.02, rel=2e-3)
    assert got["err_pct"] == pytest.approx(0.045, rel=2e-3)


def test_limit_error_read_exactly(tmp_path):
    phases = [(499.5, 500, 0.8, 0.05, 0.9)]
    got = figures(tmp_path, record(phases, 1020), "--phases", "1")
    assert got["err_pct"] == pytest.approx(0.05, rel=2e-3)


def test_common_mode_at_sample(tmp_path):
    phases = [(499.5, 500, 0.8, 0.05, 0.95)]
    got = figures(tmp_path, record(phases, 1020), "--phases", "1")
    assert got["vout1_cm80"] == pytest.approx(0.95, abs=1e-6)


def test_wrong_phase_count_fails(tmp_path):
    phases = [(499.5, 500, 0.8, 0.03, 0.9)]
    with pytest.raises(MeasureError, match="2 expected"):
        figures(tmp_path, record(phases, 1020), "--phases", "2")


def test_one_sign_only_fails(tmp_path):
    phases = [(499.5, 500, 0.8, 0.03, 0.9), (1101.0, 500, 0.8, 0.04, 0.9)]
    with pytest.raises(MeasureError, match="below zero"):
        figures(tmp_path, record(phases, 1620), "--both-signs")


def test_record_ending_inside_phase_is_not_judged(tmp_path):
    phases = [(499.5, 500, 0.8, 0.03, 0.9), (1101.0, 500, -0.8, 0.04, 0.9)]
    with pytest.raises(MeasureError, match="1 judged amplify phases, 2 expected"):
        figures(tmp_path, record(phases, 1400), "--phases", "2")


# ---------------------------------------------------------------- ready mode

def wake_record(first_err=0.02, first_cm=0.905, end=1900):
    phases = [normal(99.5), normal(299.5), (499.5, 500, 0.8, first_err, first_cm)]
    phases += [normal(1101.0 + 200 * k) for k in range(4)]
    return record(phases, end, ready=((410, VDD),), pd=((0, VDD), (52.25, 0)))


def test_wake_time_error_and_common_mode(tmp_path):
    got = figures(tmp_path, wake_record(), "--ready", "--pd", "--phases", "1")
    assert got["err_pct"] == pytest.approx(0.02, rel=2e-3)
    assert got["t_us"] == pytest.approx((499.5 + 80 - 52.25) * 1e-3, abs=1e-5)
    assert got["cm_shift_mv"] == pytest.approx(5.0, abs=1e-3)
    assert got["cm_shift1_mv"] == pytest.approx(5.0, abs=1e-3)


def test_common_mode_shift_keeps_its_sign(tmp_path):
    got = figures(tmp_path, wake_record(first_cm=0.893), "--ready", "--pd")
    assert got["cm_shift1_mv"] == pytest.approx(-7.0, abs=1e-3)
    assert got["cm_shift_mv"] == pytest.approx(7.0, abs=1e-3)


def test_unstretched_phase_after_ready_fails(tmp_path):
    phases = [normal(99.5), normal(299.5), normal(499.5), (701.0, 500, 0.8, 0.02, 0.9)]
    columns = record(phases, 1300, ready=((410, VDD),), pd=((0, VDD), (52.25, 0)))
    with pytest.raises(MeasureError, match="too short"):
        figures(tmp_path, columns, "--ready", "--pd")


def test_no_burst_after_judged_phase_fails(tmp_path):
    with pytest.raises(MeasureError, match="normal amplify phases follow"):
        figures(tmp_path, wake_record(end=1350), "--ready", "--pd")


def test_ready_never_rises_fails(tmp_path):
    phases = [(499.5, 500, 0.8, 0.02, 0.9)]
    columns = record(phases, 1100, ready=((0, 0.0),), pd=((0, VDD), (52.25, 0)))
    with pytest.raises(MeasureError):
        figures(tmp_path, columns, "--ready", "--pd")


def gain_record():
    """A wake at gain 1, then a gain change judged at gain 2."""
    phases = [(499.5, 500, 0.1, 0.01, 0.9)] + [normal(1101.0 + 200 * k, 0.1) for k in range(3)]
    phases += [(1901.0, 500, -0.19, 0.04, 0.9)] + [normal(2502.5 + 200 * k, -0.2) for k in range(3)]
    return record(phases, 3150, ready=((410, VDD), (1650, 0), (1810, VDD)),
                  pd=((0, VDD), (52.25, 0)))


def test_gain_change_and_gains(tmp_path):
    got = figures(tmp_path, gain_record(), "--ready", "--pd", "--phases", "2",
                  "--gains", "1,2", "--vin", "0.1,-0.1")
    assert got["err_wake_pct"] == pytest.approx(0.01, rel=2e-3)
    assert got["gain_change_err_pct"] == pytest.approx(0.04, rel=2e-3)
    assert got["change_g2_err_pct"] == pytest.approx(0.04, rel=2e-3)
    assert got["err_pct"] == pytest.approx(0.04, rel=2e-3)
    assert got["gain_g1"] == pytest.approx(0.99999, abs=1e-4)
    assert got["gain_g2"] == pytest.approx(1.89924, abs=1e-4)
    assert got["gain_err_pct"] == pytest.approx(5.038, abs=1e-2)
    assert got["wake1_us"] == pytest.approx((499.5 + 80 - 52.25) * 1e-3, abs=1e-5)


def test_gain_change_holds_only_bound_gains(tmp_path):
    got = figures(tmp_path, gain_record(), "--ready", "--pd", "--gains", "1,4", "--vin", "0.1,-0.05",
                  "--bound-gains", "4")
    assert got["gain_change_err_pct"] == pytest.approx(0.04, rel=2e-3)
    with pytest.raises(MeasureError, match="no gain change to gain"):
        figures(tmp_path, gain_record(), "--ready", "--pd", "--gains", "1,4", "--vin", "0.1,-0.05")


def test_gain_count_mismatch_fails(tmp_path):
    with pytest.raises(MeasureError, match="gains"):
        figures(tmp_path, gain_record(), "--ready", "--pd", "--gains", "1,2,4", "--vin", "0.1,-0.1,0.1")


def test_crossing_instants_and_edges():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([1.8, 1.8, 0.0, 0.0, 1.8])
    assert judge.crossings(times, values, rising=False) == [pytest.approx(1.5)]
    assert judge.crossings(times, values, rising=True) == [pytest.approx(3.5)]


# ---------------------------------------------------------------- bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        judge.main([str(tmp_path / "none.txt")])


def test_missing_column_fails(tmp_path):
    columns = record([(499.5, 500, 0.8, 0.03, 0.9)], 1020)
    del columns["p2"]
    with pytest.raises(MeasureError, match="no column p2"):
        judge.main([write(tmp_path / "record.txt", columns)])


def test_missing_ready_column_fails(tmp_path):
    columns = record([(499.5, 500, 0.8, 0.03, 0.9)], 1020)
    with pytest.raises(MeasureError, match="no column ready"):
        judge.main([write(tmp_path / "record.txt", columns), "--ready"])


@pytest.mark.parametrize("line, message", [
    ("1.0e-6 0.8 nan-ish 1.8\n", "cannot read"),
    ("1.1e-6 0.8\n", "expected 4 columns"),
])
def test_garbled_line_fails(tmp_path, line, message):
    path = write(tmp_path / "record.txt", record([(499.5, 500, 0.8, 0.03, 0.9)], 1020))
    with open(path, "a") as handle:
        handle.write(line)
    with pytest.raises(MeasureError, match=message):
        judge.main([path])


def test_no_header_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 0 0.9 0\n1e-9 0 0.9 0\n")
    with pytest.raises(MeasureError, match="header"):
        judge.main([str(path)])


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time vout vocm p2\n0 0 0.9 0\n2e-9 0 0.9 0\n1e-9 0 0.9 0\n")
    with pytest.raises(MeasureError, match="does not increase"):
        judge.main([str(path)])


def test_empty_file_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="no data"):
        judge.main([str(path)])


def test_zero_final_fails(tmp_path):
    columns = record([(499.5, 500, 0.8, 0.03, 0.9)], 1020)
    columns["vout"] = np.zeros_like(columns["vout"])
    with pytest.raises(MeasureError, match="no step"):
        judge.main([write(tmp_path / "record.txt", columns)])
