# ------------------------------------------------------------------
# datasheet_plots.py  waveforms, spectrum and plots of the datasheet
# ------------------------------------------------------------------
import os
import re
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import judge  # noqa: E402
import thd  # noqa: E402
from measure_io import MeasureError  # noqa: E402



class DatasheetError(Exception):
    """An input that is missing, garbled or does not match its configuration."""


FIGURE_SIZE = (6, 3.5)
FIGURE_DPI  = 100
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)\s*$")
SCHEMATIC   = re.compile(r"Schematic of ([^;]+); runs in ")


# ---------------------------------------------------------------- run folders

def bench_runs(folder, bench):
    """Run folders of one bench in a signoff sim output, by their names."""
    spec = os.path.join(folder, "spec", bench)
    if not os.path.isdir(spec):
        raise DatasheetError(f"{spec}: no runs of bench {bench}")
    runs = {name: os.path.join(spec, name) for name in sorted(os.listdir(spec))
            if os.path.isdir(os.path.join(spec, name))}
    if not runs:
        raise DatasheetError(f"{spec}: no runs of bench {bench}")
    return runs


def single_run(folder, bench, name):
    runs = bench_runs(folder, bench)
    if name not in runs:
        raise DatasheetError(f"{folder}: bench {bench} has no run {name} (found {', '.join(runs)})")
    return runs[name]


def gain_runs(folder, bench, corner="typical"):
    pattern = re.compile(rf"^{corner}_gain_([0-9.]+)$")
    gains = {}
    for name, path in bench_runs(folder, bench).items():
        match = pattern.match(name)
        if not match:
            raise DatasheetError(f"{path}: not a run at {corner} with a gain")
        gains[int(float(match.group(1)))] = path
    return dict(sorted(gains.items()))


def schematic_cells(log):
    """Cells that signoff sim simulated from their schematics, from its log."""
    if not os.path.isfile(log):
        raise DatasheetError(f"{log}: no signoff sim log")
    with open(log) as handle:
        match = SCHEMATIC.search(handle.read())
    if not match:
        raise DatasheetError(f"{log}: no 'Schematic of' line")
    return sorted(cell.strip() for cell in match.group(1).split(","))


def read_figures(path):
    """The 'name = number' lines of a run log or post log."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such log")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{path}: {line.strip()!r} is not a number")
    return figures


def need(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return [figures[name] for name in names]


# ---------------------------------------------------------------- waveforms

def judged_phase(path):
    """The settle wave's one judged amplify phase, as benches/judge.py reads it."""
    try:
        columns = judge.read_columns(path, ("vout", "vocm", "p2"))
        phases = judge.stretched_phases(judge.amplify_phases(columns["time"], columns["p2"]))
        if len(phases) != 1:
            raise DatasheetError(f"{path}: {len(phases)} judged amplify phases, expected 1")
        result = judge.judge_phase(columns, phases[0])
    except MeasureError as error:
        raise DatasheetError(str(error))
    return columns, result


def spectrum(record, cycles):
    """Bin levels in dBc against the fundamental, as thd.py scales them."""
    samples = len(record)
    amplitude = 2 * np.abs(np.fft.rfft(record)) / samples
    amplitude[0] /= 2
    if samples % 2 == 0:
        amplitude[-1] /= 2
    if amplitude[cycles] <= 0:
        raise DatasheetError("the fundamental bin is empty")
    return 20 * np.log10(np.maximum(amplitude / amplitude[cycles], 1e-15))


def thd_record(path, record):
    try:
        times, values = thd.read_record(path)
        samples = thd.sample(times, values, record["t0"], record["period"], record["samples"])
        result = thd.analyse(samples, record["cycles"], 9)
    except MeasureError as error:
        raise DatasheetError(f"{path}: {error}")
    return samples, result


# ---------------------------------------------------------------- plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None})
    size = os.path.getsize(path)
    if size == 0:
        raise DatasheetError(f"{path}: empty plot")
    return size


def plot_settle(waves, path):
    """waves: gain to (columns, judged phase); left the output, right the error."""
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for gain, (columns, result) in waves.items():
        times, vout = columns["time"], columns["vout"]
        start, final = result["start"], result["final"]
        window = (times >= start - 20e-9) & (times <= start + 300e-9)
        shown = 1e9 * (times[window] - start)
        left.plot(shown, vout[window], label=f"gain {gain}", linewidth=1)
        error = 100 * np.abs(vout[window] - final) / abs(final)
        right.semilogy(shown, np.maximum(error, 1e-5), label=f"gain {gain}", linewidth=1)
    for axis in (left, right):
        axis.axvline(1e9 * judge.SAMPLE, color="grey", linestyle=":", linewidth=1)
        axis.set_xlabel("time from amplify start (ns)")
    right.axhline(0.05, color="red", linestyle="--", linewidth=1, label="0.05%")
    right.set_ylim(1e-4, 200)
    left.set_ylabel("differential output (V)")
    right.set_ylabel("error against final value (%)")
    left.legend(loc="lower right")
    right.legend(loc="upper right")
    return save(figure, path)


def plot_thd(samples, result, cycles, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    levels = spectrum(samples, cycles)
    bins = np.arange(len(levels))
    axis.vlines(bins, -160, levels, linewidth=2)
    axis.plot(bins, levels, "o", markersize=2.5)
    for order in result["levels"]:
        position = thd.folded_bin(order, cycles, len(samples))
        axis.annotate(f"H{order}", (position, levels[position]), textcoords="offset points",
                      xytext=(0, 4), ha="center", fontsize=7)
    axis.axhline(-66, color="red", linestyle="--", linewidth=1, label="-66 dBc")
    axis.set_ylim(-160, 10)
    axis.set_xlabel(f"bin of the {len(samples)}-sample record (fundamental in bin {cycles})")
    axis.set_ylabel("level (dBc)")
    axis.legend(loc="upper right")
    return save(figure, path)


def plot_noise(shares, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    names = sorted(shares, key=lambda name: shares[name])
    axis.barh(names, [shares[name] for name in names])
    for position, name in enumerate(names):
        axis.annotate(f"{shares[name]:.1f}", (shares[name], position), textcoords="offset points",
                      xytext=(3, 0), va="center", fontsize=7)
    axis.set_xlabel("share of the output noise power (%)")
    axis.set_xlim(0, 1.15 * max(shares.values()))
    return save(figure, path)


def plot_wake(times, pd, ready, vout, marks, path):
    """marks: label to the instants drawn as lines on both panels."""
    plt = pyplot()
    figure, (logic, output) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True,
                                           gridspec_kw={"height_ratios": [1, 2]})
    shown = 1e6 * times
    logic.plot(shown, pd, label="pd", linewidth=1)
    logic.plot(shown, ready, label="ready", linewidth=1)
    styles = iter([("grey", ":"), ("green", "--")])
    for label, instants in marks.items():
        color, style = next(styles)
        for position, instant in enumerate(instants):
            for axis in (logic, output):
                axis.axvline(1e6 * instant, color=color, linestyle=style, linewidth=1,
                             label=label if axis is output and position == 0 else None)
    logic.set_ylabel("V")
    logic.legend(loc="center right")
    output.plot(shown, vout, linewidth=1)
    output.set_ylabel("differential output (V)")
    output.set_xlabel("time (us)")
    output.legend(loc="lower right")
    return save(figure, path)


# ---------------------------------------------------------------- datasheet section

PLOT_RUNS = {"settle": "plot_settle", "thd": "thd", "noise": "noise", "wake": "plot_wake"}
POINT     = "typical_gain_2.0"


def cells_text(schematic, library):
    drawn = sorted(set(library) - set(schematic))
    if not drawn:
        return "every cell schematic"
    return f"{', '.join(drawn)} extracted, other cells schematic"


def collect(folder, record, library):
    """Every waveform and figure that the plots need, read before any is drawn.

    record is the THD bench's record (samples, cycles, period) and library
    the configuration's cell list.
    """
    data = {"folder": folder, "sample_ns": 1e9 * judge.SAMPLE}
    for name, bench in PLOT_RUNS.items():
        data[f"{name}_cells"] = cells_text(schematic_cells(os.path.join(folder, f"{name}.log")), library)

    runs = gain_runs(os.path.join(folder, "settle"), "plot_settle")
    if sorted(runs) != [1, 2, 4, 8]:
        raise DatasheetError(f"{folder}/settle: runs at gains {sorted(runs)}, expected 1, 2, 4 and 8")
    waves = {}
    errors = {}
    for gain, path in runs.items():
        waves[gain] = judged_phase(os.path.join(path, "settle_wave.txt"))
        errors[gain] = (waves[gain][1]["err_pct"], waves[gain][1]["final"])
    data.update(waves=waves, errors=errors)

    path = single_run(os.path.join(folder, "thd"), "thd", POINT)
    samples, result = thd_record(os.path.join(path, "thd.txt"), record)
    printed = read_figures(os.path.join(path, "post.log"))
    thd_dbc, sfdr_dbc = need(printed, ["thd_dbc", "sfdr_dbc"], os.path.join(path, "post.log"))
    own = thd.decibels(result["distortion"])
    if abs(own - thd_dbc) > 0.01:
        raise DatasheetError(f"{path}: THD of the record is {own:.3f} dBc, the bench printed {thd_dbc:.3f}")
    data.update(thd_samples=samples, thd_result=result, thd_cycles=record["cycles"],
                thd_dbc=thd_dbc, sfdr_dbc=sfdr_dbc)

    path = single_run(os.path.join(folder, "noise"), "noise", POINT)
    log = os.path.join(path, "post.log")
    printed = read_figures(log)
    vin, ktc, ota, unmatched = need(printed, ["vin_uvrms", "ktc_uv", "ota_uv", "groups_unmatched"], log)
    if unmatched:
        raise DatasheetError(f"{log}: {unmatched:g} device groups match no device")
    shares = {name[len("group_"):-len("_pct")]: value for name, value in printed.items()
              if name.startswith("group_") and name.endswith("_pct")}
    if not shares or abs(sum(shares.values()) - 100) > 0.1:
        raise DatasheetError(f"{log}: group shares add to {sum(shares.values()):.3g}%, not 100%")
    data.update(noise_shares=shares, noise_vin=vin, noise_ktc=ktc, noise_ota=ota)

    path = single_run(os.path.join(folder, "wake"), "plot_wake", POINT)
    try:
        columns = judge.read_columns(os.path.join(path, "wake_wave.txt"), ("pd", "ready", "vout"))
    except MeasureError as error:
        raise DatasheetError(str(error))
    times, pd, ready, vout = (columns[name] for name in ("time", "pd", "ready", "vout"))
    releases = judge.crossings(times, pd, rising=False)
    rises = judge.crossings(times, ready, rising=True)
    if len(releases) != 2 or len(rises) != 2:
        raise DatasheetError(f"{path}: {len(releases)} releases of pd and {len(rises)} rises of ready, "
                             "expected 2 each")
    data.update(wake_wave=(times, pd, ready, vout), wake_releases=releases, wake_rises=rises)
    return data


def draw(data, figures):
    os.makedirs(figures, exist_ok=True)
    sizes = {
        "settle.png": plot_settle(data["waves"], os.path.join(figures, "settle.png")),
        "thd.png":    plot_thd(data["thd_samples"], data["thd_result"], data["thd_cycles"],
                               os.path.join(figures, "thd.png")),
        "noise.png":  plot_noise(data["noise_shares"], os.path.join(figures, "noise.png")),
        "wake.png":   plot_wake(*data["wake_wave"], {"pd released": data["wake_releases"],
                                                    "ready rises": data["wake_rises"]},
                                os.path.join(figures, "wake.png")),
    }
    return sizes
