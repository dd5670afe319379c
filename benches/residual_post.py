#!/usr/bin/env python3
"""Trip points of the six comparators before and after calibration, from the residual bench's waveforms."""

import os
import sys

import numpy as np

from waves import BenchError, clock_period, level_at, phase_end, phases, read_waves

PHASE_BITS = ("ph5", "ph4", "ph3", "ph2", "ph1", "ph0")
INPUTS = tuple(f"vin{k}" for k in range(1, 7))
COLUMNS = ("clk", *PHASE_BITS, "clip", "miss", *INPUTS)
BEFORE, CALIBRATION, AFTER = 1, 2, 3


def trip_points(waves, phase):
    """Each slice's input in the last cycle of a search, which holds the search's result, in mV.

    The input is read half a clock period before the phase ends, because the next phase's code
    reaches the input together with the phase number."""
    number = phases(waves, PHASE_BITS)
    end = phase_end(waves, number, phase) - clock_period(waves, 0.5 * waves["clk"].max()) / 2
    inside = (number == phase)
    if np.any(waves["clip"][inside] > 0.5):
        raise BenchError(f"a search in phase {phase} ran out of range")
    return [float(level_at(waves, name, end)) * 1e3 for name in INPUTS]


def figures(waves):
    if np.any(waves["miss"] > 0.5):
        raise BenchError("a comparator did not decide within its cycle")
    before = trip_points(waves, BEFORE)
    after = trip_points(waves, AFTER)
    return {
        "before": before,
        "after": after,
        "pretrim_mv": max(abs(value) for value in before),
        "offset_mv": max(abs(value) for value in after),
        "improved": sum(abs(late) < abs(early) for early, late in zip(before, after)),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = figures(read_waves(os.path.join(folder, "residual_waves.txt"), COLUMNS))
    except BenchError as error:
        print(f"residual_post: {error}", file=sys.stderr)
        return 1
    for index, (before, after) in enumerate(zip(found["before"], found["after"]), 1):
        print(f"comparator {index}: trip {before:+.2f} mV before trim, {after:+.2f} mV after")
    print(f"pretrim_mv = {found['pretrim_mv']:.3f}")
    print(f"offset_mv = {found['offset_mv']:.3f}")
    print(f"comparators_improved = {found['improved']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
