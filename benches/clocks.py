#!/usr/bin/env python3
# ------------------------------------------------------------------
# clocks.py  phase clock sources for the testbenches
# ------------------------------------------------------------------
"""Write benches/clocks/NAME.inc, the four phase clocks of a bench.

A cycle is 200 ns long and starts with the rising edge of p1. Edges
take 200 ps. A schedule may stretch the amplify phase of chosen cycles
to 500 ns, so that the settled output of that phase can be read; the
cycles after it start that much later.
"""
import os

PERIOD = 200.0
EDGE = 0.2
# rise and fall of each phase within a cycle, ns
PHASES = {
    "p1":  (0.0, 97.8),
    "p1d": (0.0, 98.6),
    "p2":  (99.4, 198.0),
    "p2d": (99.4, 198.6),
}
# amplify starts when p2 and p2d are half way up
AMPLIFY = 99.5
STRETCH = 500.0
# judged windows: fine steps from just before amplify to past the sample
WINDOW = (-1.0, 81.0)
FINE_STEP = 0.5

# name: (cycles, stretched cycles counted from 0)
SCHEDULES = {
    # six free cycles after the bias, then two judged phases
    "settle": (13, (11, 12)),
    # the same after 20 us of running, outside sign-off
    "settle_long": (103, (101, 102)),
    # first amplify phase after ready, releases in cycles 50 and 67
    "wake":   (82, (59, 76)),
    # ready after the wake and after each of three gain changes
    "stage":  (38, (10, 18, 26, 34)),
}


def starts(cycles, stretched):
    """Start of each cycle in ns, and the end of the last one."""
    extra = AMPLIFY + STRETCH - PHASES["p2"][1]
    times = []
    time = 0.0
    for k in range(cycles):
        times.append(time)
        time += PERIOD + (extra if k in stretched else 0.0)
    return times, time


def pwl(phase, cycles, stretched):
    rise, fall = PHASES[phase]
    points = [(0.0, 0)]
    for k, start in enumerate(starts(cycles, stretched)[0]):
        end = fall
        if phase.startswith("p2") and k in stretched:
            end = AMPLIFY + STRETCH + (fall - PHASES["p2"][1])
        points += [(start + rise, 0), (start + rise + EDGE, 1),
                   (start + end, 1), (start + end + EDGE, 0)]
    if points[1][0] == 0.0:
        points[0] = (0.0, 1)
        points.pop(1)
    text = " ".join(f"{t:g}n {'{vdd}' if level else '0'}" for t, level in points)
    return f"v{phase} {phase} 0 pwl({text})"


def ticks(amplify):
    """A source whose corners fall every FINE_STEP in each judged window.

    Each corner is a breakpoint, so the time step stays fine there while
    the deck's step limit can be loose everywhere else.
    """
    points = ["0 0"]
    level = 0
    for start in amplify:
        time = start + WINDOW[0]
        while time <= start + WINDOW[1] + 1e-9:
            points.append(f"{time:g}n {level}")
            level = 1 - level
            time += FINE_STEP
    lines = []
    for first in range(0, len(points), 12):
        lines.append(("vtick tick 0 pwl(" if first == 0 else "+ ") + " ".join(points[first:first + 12]))
    lines[-1] += ")"
    return lines + ["rtick tick 0 1meg"]


def write(name, cycles, stretched):
    here = os.path.dirname(os.path.abspath(__file__))
    times, end = starts(cycles, stretched)
    amplify = ", ".join(f"{times[k] + AMPLIFY:g}" for k in stretched)
    lines = [
        "* ------------------------------------------------------------------",
        f"* {name}.inc  phase clocks, {cycles} cycles",
        "* ------------------------------------------------------------------",
        "* typed out by benches/clocks.py; edit that script, not this file",
        f"* amplify phases of {STRETCH:g} ns from {amplify} ns; the last cycle ends at {end:g} ns",
    ]
    lines += [pwl(phase, cycles, stretched) for phase in PHASES]
    lines += [f".param judged_cycle{n} = {times[k]:g}n" for n, k in enumerate(stretched, 1)]
    lines += [f".csparam judged_amp{n} = {times[k] + AMPLIFY:g}n" for n, k in enumerate(stretched, 1)]
    lines.append(f".csparam record_end = {end - 1:g}n")
    lines += ticks([times[k] + AMPLIFY for k in stretched])
    with open(os.path.join(here, "clocks", f"{name}.inc"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    for schedule, (count, stretched) in SCHEDULES.items():
        write(schedule, count, stretched)
