# ------------------------------------------------------------------
# datasheet_plots.py  waveforms, spectrum and plots of the datasheet
# ------------------------------------------------------------------
import math
import os
import re
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from datasheet import ROOT, DatasheetError  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import thd  # noqa: E402
from measure_io import MeasureError  # noqa: E402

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

def read_wave(path, vectors):
    """Time and each vector from a wrdata file of that many vectors."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no waveform file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * vectors:
                raise DatasheetError(f"{path}:{number}: {len(fields)} columns, expected {2 * vectors}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {line.strip()!r} is not numbers")
            if not all(math.isfinite(value) for value in values):
                raise DatasheetError(f"{path}:{number}: a value is not finite")
            if any(values[2 * column] != values[0] for column in range(vectors)):
                raise DatasheetError(f"{path}:{number}: the time columns differ")
            rows.append(values)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: no waveform")
    data = np.array(rows)
    times = data[:, 0]
    if np.any(np.diff(times) <= 0):
        raise DatasheetError(f"{path}: time does not increase")
    return times, [data[:, 2 * column + 1] for column in range(vectors)]


def judge_instants(path):
    """Start of the judged amplify phase and the final-value instant."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    instants = {}
    for name in ("t_amp", "t_final"):
        match = re.search(rf"^let {name}\s*=\s*([0-9.]+)n\s*$", text, re.M)
        if not match:
            raise DatasheetError(f"{path}: no 'let {name} = ...n'")
        instants[name] = float(match.group(1)) * 1e-9
    match = re.search(r"^let t_judge\s*=\s*t_amp \+ ([0-9.]+)n\s*$", text, re.M)
    if not match:
        raise DatasheetError(f"{path}: no 'let t_judge = t_amp + ...n'")
    instants["delay"] = float(match.group(1)) * 1e-9
    return instants


def settle_error(times, vout, instants):
    """Error at the judged instant against the final value, in percent."""
    start = instants["t_amp"]
    if times[0] > start or times[-1] < instants["t_final"]:
        raise DatasheetError("the waveform does not span the judged amplify phase")
    judged = np.interp(start + instants["delay"], times, vout)
    final = np.interp(instants["t_final"], times, vout)
    if final == 0:
        raise DatasheetError("the final value is zero")
    return 100 * abs(judged - final) / abs(final), final


def crossings(times, values, level, rising):
    """Instants where values cross level, linearly interpolated."""
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in edges:
        if above[index + 1] != rising:
            continue
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        found.append(times[index] + fraction * (times[index + 1] - times[index]))
    return found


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


def plot_settle(waves, instants, path):
    """waves: gain to (times, vout); left the output, right the error."""
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    start = instants["t_amp"]
    for gain, (times, vout) in waves.items():
        final = np.interp(instants["t_final"], times, vout)
        window = (times >= start - 20e-9) & (times <= start + 300e-9)
        shown = 1e9 * (times[window] - start)
        left.plot(shown, vout[window], label=f"gain {gain}", linewidth=1)
        error = 100 * np.abs(vout[window] - final) / abs(final)
        right.semilogy(shown, np.maximum(error, 1e-5), label=f"gain {gain}", linewidth=1)
    for axis in (left, right):
        axis.axvline(1e9 * instants["delay"], color="grey", linestyle=":", linewidth=1)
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


def collect(folder, config, root=ROOT):
    """Every waveform and figure that the plots need, read before any is drawn."""
    library = config.get("library", {}).get("cells", [])
    data = {"folder": folder}
    for name, bench in PLOT_RUNS.items():
        data[f"{name}_cells"] = cells_text(schematic_cells(os.path.join(folder, f"{name}.log")), library)

    instants = judge_instants(os.path.join(root, "benches", "settle_judge.inc"))
    runs = gain_runs(os.path.join(folder, "settle"), "plot_settle")
    if sorted(runs) != [1, 2, 4, 8]:
        raise DatasheetError(f"{folder}/settle: runs at gains {sorted(runs)}, expected 1, 2, 4 and 8")
    waves = {}
    errors = {}
    for gain, path in runs.items():
        times, (vout,) = read_wave(os.path.join(path, "settle_wave.txt"), 1)
        waves[gain] = (times, vout)
        errors[gain] = settle_error(times, vout, instants)
    data.update(instants=instants, waves=waves, errors=errors)

    from datasheet import thd_record as record_of
    record = record_of(config)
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
    times, (pd, ready, vout) = read_wave(os.path.join(path, "wake_wave.txt"), 3)
    level = max(pd) / 2
    releases = crossings(times, pd, level, rising=False)
    rises = crossings(times, ready, level, rising=True)
    if len(releases) != 2 or len(rises) != 2:
        raise DatasheetError(f"{path}: {len(releases)} releases of pd and {len(rises)} rises of ready, "
                             "expected 2 each")
    data.update(wake_wave=(times, pd, ready, vout), wake_releases=releases, wake_rises=rises)
    return data


def draw(data, figures):
    os.makedirs(figures, exist_ok=True)
    sizes = {
        "settle.png": plot_settle(data["waves"], data["instants"], os.path.join(figures, "settle.png")),
        "thd.png":    plot_thd(data["thd_samples"], data["thd_result"], data["thd_cycles"],
                               os.path.join(figures, "thd.png")),
        "noise.png":  plot_noise(data["noise_shares"], os.path.join(figures, "noise.png")),
        "wake.png":   plot_wake(*data["wake_wave"], {"pd released": data["wake_releases"],
                                                    "ready rises": data["wake_rises"]},
                                os.path.join(figures, "wake.png")),
    }
    return sizes


def section(data, figures, out, layout, commit, root=ROOT):
    from datasheet import figure_caption, markdown_table, shown_path
    folder = shown_path(data["folder"], root)
    here = os.path.dirname(os.path.abspath(out))
    link = os.path.relpath(os.path.abspath(figures), here)
    picture = os.path.join(root, "doc", "ota_core_layout.png")
    if not os.path.isfile(picture):
        raise DatasheetError(f"{picture}: no layout picture")
    text = ["## 7 Typical performance", "",
            "The plots below come from runs of `signoff sim` that `make datasheet` makes at the "
            f"typical corner (tt, 1.8 V, 27 C) on commit {commit}, one run folder each under "
            f"{folder}. They are not rows of the specification.", "",
            "### 7.1 Settling", "",
            f"![settling]({link}/settle.png)", "",
            figure_caption(1, "Differential output (left) and its error against the final value (right) "
                           "in the judged amplify phase, for a 0.8 V differential step at each gain. "
                           f"Bench plot_settle (the settle bench's stage and timing), typical corner, "
                           f"{data['settle_cells']}, run folder {folder}/settle. The dotted line is "
                           f"{1e9 * data['instants']['delay']:g} ns into amplify."), "",
            "The error at that instant, read from the same waveforms, is given below.", ""]
    lines = [[gain, f"{final:.4f}", f"{error:.3g}"] for gain, (error, final) in data["errors"].items()]
    text += markdown_table(["Gain", "Final value (V)", "Error 80 ns into amplify (%)"], lines)

    text += ["", "### 7.2 Distortion", "",
             f"![spectrum]({link}/thd.png)", "",
             figure_caption(2, f"Spectrum of the {len(data['thd_samples'])}-sample record at gain 2, "
                            f"1.0 Vpp differential output, THD {data['thd_dbc']:.1f} dBc and SFDR "
                            f"{data['sfdr_dbc']:.1f} dB. Bench thd, typical corner, "
                            f"{data['thd_cells']}, run folder {folder}/thd."), "",
             "### 7.3 Noise", "",
             f"![noise shares]({link}/noise.png)", "",
             figure_caption(3, "Shares of the output noise power that .noise gives in amplify, by device group, "
                            "at gain 2. "
                            f"The estimate is {data['noise_vin']:.1f} uV input-referred, from "
                            f"{data['noise_ktc']:.1f} uV of sampled kT/C and {data['noise_ota']:.1f} uV "
                            f"from the OTA. Bench noise, typical corner, {data['noise_cells']}, run "
                            f"folder {folder}/noise."), "",
             "The noise run uses the schematics, because the extraction renumbers the OTA's devices "
             "and the groups would then match none of them.", "",
             "### 7.4 Wake", "",
             f"![wake]({link}/wake.png)", "",
             figure_caption(4, "Power-down release, ready and the differential output with a held input "
                            "at gain 2, for both releases of the wake bench's pd pattern. Bench plot_wake "
                            "(the wake bench's stage and sequencer), typical corner, "
                            f"{data['wake_cells']}, run folder {folder}/wake."), "",
             "### 7.5 Layout", "",
             f"![ota_core layout]({os.path.relpath(picture, here)})", "",
             figure_caption(5, f"The drawn OTA core, {layout[0]:g} x {layout[1]:g} um, as `make layout-png` "
                            "pictures the GDS that layout/ota_core.tcl draws."), ""]
    return text
