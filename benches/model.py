#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py  model bench: block fits, model runs, transistor step
# ------------------------------------------------------------------
"""Fit the real-number model to the stage at one corner and compare.

Run by signoff as a command bench, from the project's root, with the
SIGNOFF_* variables set. Every simulation runs in SIGNOFF_DIR.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import judge  # noqa: E402
import sndr  # noqa: E402
from measure_io import MeasureError  # noqa: E402

ROOT = os.getcwd()
GAINS = (1, 2, 4, 8)
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S*)\s*$")
ERROR = re.compile(r"^error|error:|cannot|interrupted|abort|no such|invalid", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)

# SNDR record: 1024 samples, 127 input cycles, 1.0 Vpp at gain 2
RECORD = {"samples": 1024, "cycles": 127, "warmup": 8, "vout_pp": 1.0, "gain": 2}


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- decks

def expand(path, seen=()):
    """Deck text with every .include $ROOT/... written out in place."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            out.extend(expand(os.path.join(ROOT, match.group(1)), seen + (path,)))
        else:
            out.append(line.replace("$ROOT", ROOT))
    return out


def write_deck(source, name, params, env):
    body = expand(os.path.join(ROOT, source))
    lines = [body[0]]
    lines.append(f".include {env['SIGNOFF_HEADER']}")
    lines += [f".param {key} = {value}" for key, value in params.items()]
    lines.append(f".include {env['SIGNOFF_NETLIST']}")
    # A deck's own .param of the same name comes later and would win, so
    # the values are given again at its end.
    tail = body[1:]
    end = len(tail)
    while end > 0 and tail[end - 1].strip().lower() in ("", ".end"):
        end -= 1
    lines += tail[:end]
    lines += [f".param {key} = {value}" for key, value in params.items()]
    lines.append(".end")
    path = os.path.join(env["SIGNOFF_DIR"], name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run_deck(source, name, params, env, needed):
    """Run one deck and return the figures that it echoed."""
    deck = write_deck(source, name, params, env)
    log = os.path.join(env["SIGNOFF_DIR"], name + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=env["SIGNOFF_DIR"],
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read().splitlines()
    bad = [line for line in text if ERROR.search(line) and not line.startswith(("Note", "Warning"))]
    if status != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {status}; " + "; ".join(bad[:3]))
    return read_figures(text, needed, name)


def read_figures(lines, needed, name):
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}: {match.group(1)} is not a number: {match.group(2)!r}")
    missing = [key for key in needed if key not in figures]
    if missing:
        raise BenchError(f"{name}: no figure {', '.join(missing)}")
    for key in needed:
        if not math.isfinite(figures[key]):
            raise BenchError(f"{name}: {key} is {figures[key]}")
    return figures


# ---------------------------------------------------------------- table

SWING_FIGURES = {"gain_m800": "gain_m400_db", "gain_m500": "gain_m250_db", "gain_0": "gain_db",
                 "gain_p500": "gain_p250_db", "gain_p800": "gain_p400_db"}
LOOP_FIGURES = ("pm_deg", "fc_mhz", "beta", "gm_ms", "slew_up_ua", "slew_down_ua",
                "c_sample_pf", "tail_amp_v", "sink_amp_v") + tuple(SWING_FIGURES.values())


def build_table(step, loops, env):
    """Rows of the model table, name and value, from the block figures."""
    beta2 = loops[2]["beta"]
    c_sample = 1e-12 * loops[2]["c_sample_pf"]
    rows = [
        ("vcm", step["vout_cm80"]),
        ("temp_c", float(env["SIGNOFF_TEMP"])),
        ("c_sample", c_sample),
        ("c_parasitic", c_sample * (1 / (2 * beta2) - 1)),
    ]
    for gain in GAINS:
        loop = loops[gain]
        rows += [
            (f"fc_g{gain}", 1e6 * loop["fc_mhz"]),
            (f"pm_g{gain}", loop["pm_deg"]),
            (f"beta_g{gain}", loop["beta"]),
            (f"gm_g{gain}", 1e-3 * loop["gm_ms"]),
            (f"slew_g{gain}", 1e-6 * 0.5 * (abs(loop["slew_up_ua"]) + abs(loop["slew_down_ua"]))),
        ]
    # gain against swing at the judged phase's bias
    for name, figure in SWING_FIGURES.items():
        rows.append((name, 10 ** (loops[2][figure] / 20)))
    return rows


def write_table(rows, path, env):
    with open(path, "w") as handle:
        handle.write(f"# model table of corner {env['SIGNOFF_CORNER']}, "
                     f"{env['SIGNOFF_PROCESS']}, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C\n")
        handle.write("# written by benches/model.py from its block simulations in this folder\n")
        for name, value in rows:
            handle.write(f"{name:<12} {value:.6g}\n")


def check_swing(figures):
    """Refuse a gain against swing whose operating point went astray.

    A servo point can converge to a solution with the output stage off,
    which reads as a gain near zero; the stage loses at most a few tens
    of dB at the outermost level, never more than 40 dB.
    """
    for figure in SWING_FIGURES.values():
        if figures[figure] < figures["gain_db"] - 40 or figures[figure] > figures["gain_db"] + 6:
            raise BenchError(f"loop_g2: {figure} = {figures[figure]:g} dB against "
                             f"{figures['gain_db']:g} dB at zero swing, an operating point gone astray")


# ---------------------------------------------------------------- model runs

def compile_model(bench, env):
    binary = os.path.join(env["SIGNOFF_DIR"], os.path.splitext(os.path.basename(bench))[0] + ".vvp")
    command = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", binary, os.path.join(ROOT, bench),
               os.path.join(ROOT, "model/pga_model.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog {bench}: {result.stderr.strip()[:400]}")
    return binary


def run_model(binary, args, name, needed, env):
    log = os.path.join(env["SIGNOFF_DIR"], name + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["vvp", "-n", binary] + args, cwd=env["SIGNOFF_DIR"],
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read().splitlines()
    bad = [line for line in text if re.search(r"ERROR|FATAL|error", line)]
    if status != 0 or bad:
        raise BenchError(f"{name}: vvp exit {status}; " + "; ".join(bad[:3]))
    return read_figures(text, needed, name)


# ---------------------------------------------------------------- transistor step

def judged_step(path):
    """The settle bench's positive judged phase, the step that the model runs.

    The model holds no memory of the sample before, so it is compared
    with the positive step; the negative one is printed beside it.
    """
    columns = judge.read_columns(path, ("vout", "vocm", "p2"))
    phases = judge.stretched_phases(judge.amplify_phases(columns["time"], columns["p2"]))
    results = [judge.judge_phase(columns, phase) for phase in phases]
    positive = [result for result in results if result["final"] > 0]
    negative = [result for result in results if result["final"] < 0]
    if len(positive) != 1 or len(negative) != 1:
        raise BenchError(f"{path}: {len(positive)} positive and {len(negative)} negative judged phases")
    return {"err_pct": positive[0]["err_pct"], "vout_final": positive[0]["final"],
            "vout_cm80": positive[0]["cm80"], "err_neg_pct": negative[0]["err_pct"]}


# ---------------------------------------------------------------- main

def main():
    env = dict(os.environ)
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not env.get(key):
            raise BenchError(f"{key} is not set")
    with open(os.path.join(env["SIGNOFF_DIR"], ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    # Transistor step and the loops
    # The gain-2 loop is taken at the line levels of the judged phase of
    # the step, so that both see one bias.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {
            "step": pool.submit(run_deck, "benches/settle.sp", "step", {"gain": 2}, env,
                                ("tail_amp_v", "sink_amp_v")),
        }
        for gain in (1, 4, 8):
            jobs[gain] = pool.submit(run_deck, "benches/model_loop.sp", f"loop_g{gain}",
                                     {"gain": gain}, env, LOOP_FIGURES)
        step = jobs["step"].result()
        loops = {gain: jobs[gain].result() for gain in (1, 4, 8)}
    step.update(judged_step(os.path.join(env["SIGNOFF_DIR"], "settle.txt")))
    loops[2] = run_deck("benches/model_loop.sp", "loop_g2",
                        {"gain": 2, "line_tail": step["tail_amp_v"], "line_sink": step["sink_amp_v"]},
                        env, LOOP_FIGURES)
    check_swing(loops[2])

    table = os.path.join(env["SIGNOFF_DIR"], "model.tbl")
    write_table(build_table(step, loops, env), table, env)

    # Model on the settle bench's step, noise off
    binary = compile_model("model/model_step_tb.sv", env)
    model_step = run_model(binary, [f"+model_table={table}", "+model_noise=0", "+gain=2"],
                           "model_step", ("err_pct", "vout_final"), env)

    # Model SNDR record, kT/C on
    binary = compile_model("model/model_sndr_tb.sv", env)
    samples = os.path.join(env["SIGNOFF_DIR"], "sndr_samples.txt")
    args = [f"+model_table={table}", "+model_noise=1", "+model_seed=1", f"+samples_file={samples}"]
    args += [f"+{key}={value}" for key, value in RECORD.items()]
    run_model(binary, args, "model_sndr", ("samples_written",), env)
    record = sndr.measure(samples, RECORD["samples"], RECORD["cycles"])

    # Figures
    agree = abs(model_step["err_pct"] - step["err_pct"])
    loop2 = loops[2]
    print(f"agree_pct = {agree:.6g}")
    print(f"err_transistor_pct = {step['err_pct']:.6g}")
    print(f"err_transistor_neg_pct = {step['err_neg_pct']:.6g}")
    print(f"err_model_pct = {model_step['err_pct']:.6g}")
    print(f"vout_final_transistor = {step['vout_final']:.6g}")
    print(f"vout_final_model = {model_step['vout_final']:.6g}")
    print(f"sndr_db = {record['sndr_db']:.6g}")
    print(f"sndr_signal_dbfs = {record['signal_db']:.6g}")
    print(f"gm_g2_ms = {loop2['gm_ms']:.6g}")
    print(f"slew_g2_ua = {0.5 * (abs(loop2['slew_up_ua']) + abs(loop2['slew_down_ua'])):.6g}")
    print(f"fc_g2_mhz = {loop2['fc_mhz']:.6g}")
    print(f"pm_g2_deg = {loop2['pm_deg']:.6g}")
    print(f"ota_gain_db = {loop2['gain_db']:.6g}")
    for gain in GAINS:
        loop = loops[gain]
        wc = 2 * math.pi * 1e6 * loop["fc_mhz"]
        pole = wc / math.tan(math.radians(90 - loop["pm_deg"]))
        unity = wc * math.sqrt(1 + (wc / pole) ** 2)
        print(f"damping_g{gain} = {0.5 * math.sqrt(pole / unity):.6g}")
        print(f"load_g{gain}_pf = {1e12 * loop['beta'] * 1e-3 * loop['gm_ms'] / unity:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, sndr.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
