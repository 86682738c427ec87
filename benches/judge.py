#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# judge.py - settling of each judged amplify sample against its own phase
# -----------------------------------------------------------------------------
# FILE is what ngspice 45 writes with `set wr_singlescale`, `set wr_vecnames`
# and `wrdata FILE vout vocm p2 [ready] [pd]`: a header line of vector names,
# then one row a time point. vout and vocm are the differential and
# common-mode outputs, p2 the amplify clock, ready and pd the pins.
#
# An amplify phase runs from the rising to the falling half-swing crossing of
# p2. Its sample is 80 ns after the start and its final value 1 ns before
# the end, so only a phase stretched to at least 400 ns can be judged.
# Without --ready every stretched phase is judged. With --ready the first
# amplify phase after each rise of ready is judged, and it must be a
# stretched one. With --gains, the first samples after gain changes are
# printed for every gain and gain_change_err_pct holds those at the
# gains where settling is bound (gain 2 unless told).

import math
import os
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from measure_io import ArgumentParser, MeasureError, data_lines, run  # noqa: E402

SAMPLE = 80e-9
FINAL_BEFORE = 1e-9
STRETCHED = 400e-9
# normal phases between a judged sample and the burst sample it is compared with
DEEP = 2
# a final value smaller than this is no step to judge against
LEAST_FINAL = 1e-3


# ---------------------------------------------------------------- reading

def read_columns(path, needed):
    """Columns of FILE by vector name, each a numpy array."""
    names = None
    rows = []
    for number, text in data_lines(path):
        fields = text.split()
        if names is None:
            names = [field.lower() for field in fields]
            if names[0] != "time":
                raise MeasureError(f"{path}:{number}: no header line of vector names")
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: expected {len(names)} columns, found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {text!r} as numbers")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: {text!r} is not finite")
        rows.append(row)
    if names is None or not rows:
        raise MeasureError(f"{path}: no data")
    missing = [name for name in needed if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(names)})")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, names.index(name)] for name in ["time"] + list(needed)}


# ---------------------------------------------------------------- edges

def crossings(time, signal, rising):
    """Instants where SIGNAL crosses half its largest value."""
    level = 0.5 * np.max(signal)
    if level <= 0:
        return []
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    result = []
    for k in index:
        share = (level - signal[k]) / (signal[k + 1] - signal[k])
        result.append(time[k] + share * (time[k + 1] - time[k]))
    return result


def amplify_phases(time, p2):
    """(start, end) of each amplify phase; a phase still open at the end has end None."""
    ends = crossings(time, p2, rising=False)
    phases = []
    for start in crossings(time, p2, rising=True):
        later = [end for end in ends if end > start]
        phases.append((start, later[0] if later else None))
    return phases


def value_at(time, signal, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant * 1e9:.1f} ns lies outside the record")
    return float(np.interp(instant, time, signal))


# ---------------------------------------------------------------- judging

def judge_phase(columns, phase):
    start, end = phase
    if end is None:
        raise MeasureError(f"the amplify phase from {start * 1e9:.1f} ns does not end in the record")
    if end - start < STRETCHED:
        raise MeasureError(f"the amplify phase from {start * 1e9:.1f} ns lasts "
                           f"{(end - start) * 1e9:.1f} ns, too short for a final value")
    time = columns["time"]
    sample = value_at(time, columns["vout"], start + SAMPLE)
    final = value_at(time, columns["vout"], end - FINAL_BEFORE)
    if abs(final) < LEAST_FINAL:
        raise MeasureError(f"the amplify phase from {start * 1e9:.1f} ns ends at "
                           f"{final * 1e3:.3f} mV, no step to judge against")
    return {
        "start": start,
        "sample": sample,
        "final": final,
        "err_pct": 100 * abs(sample - final) / abs(final),
        "cm80": value_at(time, columns["vocm"], start + SAMPLE),
    }


def stretched_phases(phases):
    return [phase for phase in phases if phase[1] is not None and phase[1] - phase[0] >= STRETCHED]


def ready_phases(columns, phases):
    """The first amplify phase after each rise of ready."""
    chosen = []
    for rise in crossings(columns["time"], columns["ready"], rising=True):
        later = [phase for phase in phases if phase[0] > rise]
        if not later:
            raise MeasureError(f"no amplify phase after ready rises at {rise * 1e9:.1f} ns")
        chosen.append(later[0])
    if not chosen:
        raise MeasureError("ready never rises")
    return chosen


def burst_reference(columns, phases, judged):
    """The last normal phase of the burst that follows a judged phase.

    The burst ends where ready falls or where the record ends.
    """
    falls = [fall for fall in crossings(columns["time"], columns["ready"], rising=False)
             if fall > judged[0]]
    stop = falls[0] if falls else columns["time"][-1]
    normal = [phase for phase in phases
              if judged[0] < phase[0] and phase[1] is not None and phase[1] < stop
              and phase[1] - phase[0] < STRETCHED]
    if len(normal) < DEEP + 1:
        raise MeasureError(f"only {len(normal)} normal amplify phases follow the judged one "
                           f"from {judged[0] * 1e9:.1f} ns, {DEEP + 1} needed")
    return normal[-1]


def releases(columns):
    return crossings(columns["time"], columns["pd"], rising=False)


# ---------------------------------------------------------------- figures

def figures(columns, options):
    phases = amplify_phases(columns["time"], columns["p2"])
    chosen = ready_phases(columns, phases) if options.ready else stretched_phases(phases)
    if options.phases is not None and len(chosen) != options.phases:
        raise MeasureError(f"{len(chosen)} judged amplify phases, {options.phases} expected")
    results = [judge_phase(columns, phase) for phase in chosen]
    if options.gains:
        if len(options.gains) != len(results) or len(options.vin) != len(results):
            raise MeasureError(f"{len(results)} judged phases against {len(options.gains)} gains "
                               f"and {len(options.vin)} inputs")
        for gain, result in zip(options.gains, results):
            result["gain"] = gain
    lines = []

    for index, result in enumerate(results, 1):
        lines += [(f"err{index}_pct", result["err_pct"]),
                  (f"vout{index}_final", result["final"]),
                  (f"vout{index}_cm80", result["cm80"])]
    lines.append(("err_pct", max(result["err_pct"] for result in results)))

    if options.both_signs:
        for sign, name in ((1, "pos"), (-1, "neg")):
            errors = [result["err_pct"] for result in results if sign * result["final"] > 0]
            if not errors:
                raise MeasureError(f"no judged phase ends {'above' if sign > 0 else 'below'} zero")
            lines.append((f"err_{name}_pct", max(errors)))

    if options.ready:
        shifts = []
        for index, (phase, result) in enumerate(zip(chosen, results), 1):
            reference = judge_phase_cm(columns, burst_reference(columns, phases, phase))
            shift = 1000 * (result["cm80"] - reference)
            shifts.append(shift)
            lines.append((f"cm_shift{index}_mv", shift))
        lines.append(("cm_shift_mv", max(abs(shift) for shift in shifts)))

    if options.pd:
        # a judged phase right after a release is a wake, every other one follows a gain change
        wakes, changes = [], []
        pd_falls = releases(columns)
        for index, result in enumerate(results):
            earlier = [release for release in pd_falls if release < result["start"]]
            previous = results[index - 1]["start"] if index else -1.0
            if earlier and earlier[-1] > previous:
                wake_us = 1e6 * (result["start"] + SAMPLE - earlier[-1])
                wakes.append((result, wake_us))
            else:
                changes.append(result)
        if not wakes:
            raise MeasureError("no judged phase follows a release of pd")
        for index, (result, wake_us) in enumerate(wakes, 1):
            lines.append((f"wake{index}_us", wake_us))
        lines.append(("t_us", max(wake_us for _, wake_us in wakes)))
        lines.append(("err_wake_pct", max(result["err_pct"] for result, _ in wakes)))
        if options.gains:
            if not changes:
                raise MeasureError("no judged phase follows a gain change")
            bound = [result for result in changes if result["gain"] in options.bound_gains]
            if not bound:
                raise MeasureError(f"no gain change to gain {options.bound_gains} is judged")
            for result in changes:
                lines.append((f"change_g{result['gain']:g}_err_pct", result["err_pct"]))
            lines.append(("gain_change_err_pct", max(result["err_pct"] for result in bound)))

    if options.gains:
        errors = []
        for gain, vin, result in zip(options.gains, options.vin, results):
            measured = result["sample"] / vin
            lines.append((f"gain_g{gain:g}", measured))
            errors.append(100 * abs(measured / gain - 1))
        lines.append(("gain_err_pct", max(errors)))
    return lines


def judge_phase_cm(columns, phase):
    return value_at(columns["time"], columns["vocm"], phase[0] + SAMPLE)


def number_list(text):
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        raise MeasureError(f"cannot read {text!r} as a list of numbers")
    if any(value == 0 or not math.isfinite(value) for value in values):
        raise MeasureError(f"{text!r} holds a zero or a value that is not finite")
    return values


def main(argv=None):
    parser = ArgumentParser(description="Settling error of each judged amplify sample")
    parser.add_argument("file")
    parser.add_argument("--ready", action="store_true",
                        help="judge the first amplify phase after each rise of ready")
    parser.add_argument("--pd", action="store_true",
                        help="wake time from each release of pd; phases after a release are wakes")
    parser.add_argument("--phases", type=int, help="number of judged phases expected")
    parser.add_argument("--both-signs", action="store_true",
                        help="judged phases must end both above and below zero")
    parser.add_argument("--gains", type=number_list, help="nominal gain of each judged phase")
    parser.add_argument("--vin", type=number_list, help="signed input of each judged phase, V")
    parser.add_argument("--bound-gains", type=number_list, default=[2.0],
                        help="gains whose first sample after a change makes gain_change_err_pct")
    options = parser.parse_args(argv)
    if (options.gains is None) != (options.vin is None):
        raise MeasureError("--gains and --vin go together")
    if options.pd and not options.ready:
        raise MeasureError("--pd needs --ready")

    needed = ["vout", "vocm", "p2"]
    if options.ready:
        needed.append("ready")
    if options.pd:
        needed.append("pd")
    columns = read_columns(options.file, needed)
    for name, value in figures(columns, options):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    run(main, "judge.py")
