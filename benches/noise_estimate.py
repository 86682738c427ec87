#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# noise_estimate.py - input-referred noise from kT/C and .noise
# -----------------------------------------------------------------------------
# The noise testbench writes FILE from these lines. The last argument of
# noise (points per summary) makes ngspice 45 keep every device's integrated
# noise in the noise2 plot. Keep the default solver, because .noise refuses
# to run under option KLU. $temp is empty unless the deck sets .temp.
#
#   .param   c_total=2p c_p=0.4p gain=2
#   .csparam c_total={c_total}
#   .csparam c_p={c_p}
#   .csparam gain={gain}
#   .temp    27
#
#   .control
#   set num_threads=1
#   noise v(outp,outn) vin dec 20 1 10g 1
#   setplot noise2
#   print all > noise.txt
#   echo "c_total = $&c_total" >> noise.txt
#   echo "c_p = $&c_p" >> noise.txt
#   echo "gain = $&gain" >> noise.txt
#   echo "temp_c = $temp" >> noise.txt
#   .endc
#
# print all writes one "name = value" line per vector, in V rms as long as
# sqrnoise is unset:
#
#   onoise_total                                          whole output
#   onoise_total.m.xamp.xmn1.msky130_fd_pr__nfet_01v8     MOSFET in a kit cell
#   onoise_total.m.xamp.xmn1.msky130_fd_pr__nfet_01v8.id  one of its generators
#   onoise_total_r.xamp.xr1.x0.rbody                      resistor in a kit cell
#   onoise_total_r.xamp.xr1.x0.rbody_thermal              one of its generators
#   inoise_total...                                       ignored
#
# Diodes take the resistor form (onoise_total_d.xamp.xd1.dsky130_fd_pr__...).
# A device's own vector already holds its generators, so a vector named
# after another one plus a "." or "_" suffix is taken as a generator.

import fnmatch
import math
import re
import sys

from measure_io import ArgumentParser, MeasureError, data_lines, run

BOLTZMANN     = 1.380649e-23
ZERO_CELSIUS  = 273.15
TOTAL         = "onoise_total"
DEVICE_PREFIX = ("onoise_total.", "onoise_total_")
REQUIRED      = ("c_total", "c_p", "gain", "temp_c", TOTAL)
AGREEMENT     = 0.05


# ---------------------------------------------------------------- reading

def read_figures(path):
    figures = {}
    for number, text in data_lines(path):
        name, separator, value = text.partition("=")
        name = name.strip().lower()
        value = value.strip()
        if not separator or not name or len(name.split()) != 1:
            raise MeasureError(f"{path}:{number}: expected 'name = value', found {text!r}")
        try:
            number_value = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read the value of {name} from {value!r}")
        if not math.isfinite(number_value):
            raise MeasureError(f"{path}:{number}: {name} is not finite ({value})")
        if name in figures:
            raise MeasureError(f"{path}:{number}: {name} is given twice")
        figures[name] = number_value

    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return figures


def device_totals(figures, path):
    vectors = {}
    for name, value in figures.items():
        for prefix in DEVICE_PREFIX:
            if name.startswith(prefix) and len(name) > len(prefix):
                vectors[name[len(prefix):]] = value

    devices = {}
    for name, value in vectors.items():
        if is_generator(name, vectors):
            continue
        if value < 0:
            raise MeasureError(f"{path}: noise of {name} is negative ({value})")
        devices[name] = value
    if not devices:
        raise MeasureError(
            f"{path}: no device totals (onoise_total.<device>); give noise its points-per-summary argument")
    return devices


def is_generator(name, vectors):
    for position, character in enumerate(name):
        if character in "._" and name[:position] in vectors:
            suffix = name[position + 1:]
            if suffix and not re.search(r"[._]", suffix):
                return True
    return False


# ---------------------------------------------------------------- groups

def parse_groups(spec):
    groups = []
    if not spec:
        return groups
    for item in spec.split(","):
        group, separator, pattern = item.partition("=")
        group = group.strip()
        pattern = pattern.strip()
        if not separator or not pattern or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", group):
            raise MeasureError(f"--groups: expected 'name=pattern', found {item!r}")
        groups.append((group, pattern.lower()))
    return groups


def group_shares(devices, groups):
    names = []
    for group, _ in groups:
        if group not in names:
            names.append(group)
    if "other" not in names:
        names.append("other")

    power = dict.fromkeys(names, 0.0)
    for device, value in devices.items():
        owner = next((group for group, pattern in groups
                      if fnmatch.fnmatchcase(device, pattern)), "other")
        power[owner] += value ** 2

    whole = sum(power.values())
    return {group: 100 * share / whole for group, share in power.items()}


def unmatched_groups(devices, groups):
    return [group for group, pattern in groups
            if not any(fnmatch.fnmatchcase(device, pattern) for device in devices)]


# ---------------------------------------------------------------- estimate

def estimate(figures, devices, path):
    c_total = figures["c_total"]
    c_p = figures["c_p"]
    gain = figures["gain"]
    kelvin = figures["temp_c"] + ZERO_CELSIUS
    output = figures[TOTAL]

    for name, value in (("c_total", c_total), ("c_p", c_p), ("gain", gain)):
        if value <= 0:
            raise MeasureError(f"{path}: {name} must be positive, got {value:g}")
    if kelvin <= 0:
        raise MeasureError(f"{path}: temp_c {figures['temp_c']:g} is below absolute zero")
    if output <= 0:
        raise MeasureError(f"{path}: {TOTAL} must be positive, got {output:g}")

    device_sum = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(device_sum / output - 1) > AGREEMENT:
        raise MeasureError(
            f"{path}: device totals add to {device_sum:.6g} V rms but {TOTAL} is "
            f"{output:.6g} V rms ({100 * (device_sum / output - 1):+.1f} %, limit 5 %)")

    # Sampled kT/C, differential, input-referred
    ktc = math.sqrt(2 * BOLTZMANN * kelvin * (c_total + c_p)) / c_total
    ota = output / gain
    return {
        "vin_uvrms": 1e6 * math.hypot(ktc, ota),
        "ktc_uv": 1e6 * ktc,
        "ota_uv": 1e6 * ota,
    }


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = ArgumentParser(description="Input-referred noise estimate from the noise testbench")
    parser.add_argument("file")
    parser.add_argument("--groups", default="",
                        help="comma-separated name=pattern pairs, for example pair=*xmin*")
    args = parser.parse_args(argv)

    groups = parse_groups(args.groups)
    figures = read_figures(args.file)
    devices = device_totals(figures, args.file)
    result = estimate(figures, devices, args.file)
    shares = group_shares(devices, groups)

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for group, share in shares.items():
        print(f"group_{group}_pct = {share:.6g}")

    # An extracted cell renumbers its devices, so its groups can find
    # nothing; their noise then counts under other.
    missing = unmatched_groups(devices, groups)
    print(f"groups_unmatched = {len(missing)}")
    if missing:
        print("noise_estimate.py: groups that match no device: " + ", ".join(missing), file=sys.stderr)
    return 0


if __name__ == "__main__":
    run(main, "noise_estimate.py")
