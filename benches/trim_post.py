#!/usr/bin/env python3
"""Trim reach, fine step and well settling of the six slices, from the trim bench's waveforms."""

import os
import sys

import numpy as np

from waves import BenchError, clock_period, edges, level_at, phase_end, phases, read_waves

PHASE_BITS = ("ph5", "ph4", "ph3", "ph2", "ph1", "ph0")
INPUTS = tuple(f"vin{k}" for k in range(1, 7))
WELLS = tuple(f"{side}{k}" for k in range(1, 7) for side in ("wellp", "welln"))
COLUMNS = ("clk", "pd", *PHASE_BITS, "clip", "miss", *INPUTS, *WELLS)

# The trim sequencer's searches, as (coarse, fine) codes by phase. Fine steps are taken at the
# binary carries (0 to 1, 1 to 2, 3 to 4, 7 to 8 on either sign), where a binary-weighted
# shunt array has its largest and smallest steps.
FINE_CODES = (-8, -7, -4, -3, -2, -1, 1, 2, 3, 4, 7, 8)
SEARCHES = {1: (0, 0), 2: (15, 15), 3: (-15, -15), **{4 + index: (0, code) for index, code in enumerate(FINE_CODES)}}
SETTLED_MV = 1.0


def trip_points(waves, number):
    """{(coarse, fine): [trip of each slice in mV]} from the input held in the last cycle of each search."""
    found = {}
    half_period = clock_period(waves, 0.5 * waves["clk"].max()) / 2
    for phase, codes in SEARCHES.items():
        end = phase_end(waves, number, phase) - half_period
        if np.any(waves["clip"][number == phase] > 0.5):
            raise BenchError(f"the search at codes {codes} ran out of range")
        found[codes] = [float(level_at(waves, name, end)) * 1e3 for name in INPUTS]
    return found


def fine_steps(trips):
    """Every measured one-code fine step of every slice, in mV, signed so that a backward step is negative."""
    steps = []
    for code in range(-15, 15):
        if (0, code) in trips and (0, code + 1) in trips:
            steps += [high - low for low, high in zip(trips[(0, code)], trips[(0, code + 1)])]
    return steps


def well_settle_ns(waves, vdd):
    """pd release to the first cycle from which every trimmed well stays within 1 mV of its final level.

    Each decision kicks the wells by some millivolts, so a well is read once a cycle, just before
    the comparators fire on the falling clk edge, when it has recovered from the last kick."""
    releases = edges(waves["time"], waves["pd"], vdd / 2, rising=False)
    if len(releases) != 1:
        raise BenchError("the bench must release pd exactly once")
    release = releases[0]
    reads = edges(waves["time"], waves["clk"], 0.5 * waves["clk"].max(), rising=False) - 20e-12
    reads = reads[reads > release]
    if len(reads) < 5:
        raise BenchError("the run ends too soon after pd release to see the wells settle")
    settled = reads[0]
    trimmed = 0
    for name in WELLS:
        level = level_at(waves, name, reads)
        if vdd - level[-1] < 0.05:
            continue
        trimmed += 1
        if abs(level[-1] - level[-2]) > SETTLED_MV * 1e-3 / 2:
            raise BenchError(f"{name} was still moving when the run stopped")
        away = np.nonzero(np.abs(level - level[-1]) > SETTLED_MV * 1e-3)[0]
        if len(away):
            settled = max(settled, reads[away[-1] + 1])
    if trimmed != 6:
        raise BenchError(f"{trimmed} wells sit below vdd at the end, not one a slice")
    return (settled - release) * 1e9


def figures(waves, vdd):
    if np.any(waves["miss"] > 0.5):
        raise BenchError("a comparator did not decide within its cycle")
    trips = trip_points(waves, phases(waves, PHASE_BITS))
    centre = trips[(0, 0)]
    up = [high - middle for high, middle in zip(trips[(15, 15)], centre)]
    down = [middle - low for low, middle in zip(trips[(-15, -15)], centre)]
    steps = fine_steps(trips)
    return {
        "trips": trips,
        "range_mv": min(up + down),
        "fine_step_mv": max(abs(step) for step in steps),
        "backward_steps": sum(step < 0 for step in steps),
        "well_settle_ns": well_settle_ns(waves, vdd),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        found = figures(read_waves(os.path.join(folder, "trim_waves.txt"), COLUMNS), vdd)
    except BenchError as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    for codes, trips in sorted(found["trips"].items()):
        print(f"coarse {codes[0]:+3d} fine {codes[1]:+3d}: " + " ".join(f"{trip:+7.2f}" for trip in trips) + " mV")
    print(f"range_mv = {found['range_mv']:.3f}")
    print(f"fine_step_mv = {found['fine_step_mv']:.3f}")
    print(f"fine_backward_steps = {found['backward_steps']}")
    print(f"well_settle_ns = {found['well_settle_ns']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
