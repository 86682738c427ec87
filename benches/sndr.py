#!/usr/bin/env python3
# ------------------------------------------------------------------
# sndr.py  SNDR of a coherent sample record
# ------------------------------------------------------------------
"""Signal to noise and distortion of a coherently sampled sine.

The record holds one sample per line. The sine must sit exactly in
bin CYCLES of the DFT of SAMPLES points, so no window is applied.
Every bin but DC and the signal counts as noise and distortion.
"""
import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_record(path, samples):
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) != samples:
        raise MeasureError(f"{path}: {len(lines)} samples, expected {samples}")
    try:
        record = np.array([float(line) for line in lines])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}")
    if not np.all(np.isfinite(record)):
        raise MeasureError(f"{path}: a sample is not finite")
    return record


def measure(path, samples, cycles):
    if not 0 < cycles < samples // 2:
        raise MeasureError(f"cycles {cycles} must lie between 0 and {samples // 2}")
    if math.gcd(samples, cycles) != 1:
        raise MeasureError(f"cycles {cycles} and samples {samples} share a factor")
    record = read_record(path, samples)
    power = np.abs(np.fft.rfft(record)) ** 2
    power[0] = 0.0
    if int(np.argmax(power[: samples // 2])) != cycles:
        raise MeasureError(f"{path}: the largest bin is {int(np.argmax(power))}, not the signal's {cycles}")
    signal = power[cycles]
    rest = power[1: samples // 2].sum() - signal
    if rest <= 0:
        raise MeasureError(f"{path}: no noise or distortion in the record")
    amplitude = 2 * math.sqrt(signal) / samples
    return {"sndr_db": 10 * math.log10(signal / rest), "signal_db": 20 * math.log10(amplitude)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        figures = measure(args.record, args.samples, args.cycles)
    except MeasureError as error:
        print(f"sndr.py: error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {figures['sndr_db']:.6g}")
    print(f"signal_db = {figures['signal_db']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
