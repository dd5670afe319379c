#!/usr/bin/env python3
"""Trip points of the six comparators before and after calibration, from the residual bench's waveforms."""

import os
import sys

import numpy as np

import trim_codes
from waves import BenchError, edges, level_at, phase_end, phases, read_waves

PHASE_BITS = ("ph5", "ph4", "ph3", "ph2", "ph1", "ph0")
INPUTS = tuple(f"vin{k}" for k in range(1, 7))
COLUMNS = ("clk", *PHASE_BITS, "clip", "miss", *INPUTS)
BEFORE, CALIBRATION, AFTER, CONVERSION = 1, 2, 3, 4
CALIBRATION_PERIOD = 25e-9
# the deck's first convert phase, up to where it stops tracking the plates' common mode
MEASURING_WINDOW = (7e-9, 25e-9)


def clock_rises(waves):
    return edges(waves["time"], waves["clk"], 0.5 * waves["clk"].max())


def check_calibration_clock(waves, phase, period=CALIBRATION_PERIOD):
    """The searches may step faster, but every cycle of the calibration must be one of the converter's."""
    number = phases(waves, PHASE_BITS)
    inside = waves["time"][number == phase]
    if not len(inside):
        raise BenchError(f"phase {phase} never ran")
    rises = clock_rises(waves)
    rises = rises[(rises >= inside[0]) & (rises <= inside[-1])]
    if len(rises) < 3 or np.any(np.abs(np.diff(rises) - period) > 0.01 * period):
        raise BenchError(f"the calibration in phase {phase} did not run at a {period * 1e9:g} ns clock")


def trip_points(waves, phase):
    """Each slice's input in the last cycle of a search, which holds the search's result, in mV.

    The input is read half a clock period before the phase ends, because the next phase's code
    reaches the input together with the phase number. The period is that of the phase's last cycle,
    since the clock steps faster in the searches than in the calibration."""
    number = phases(waves, PHASE_BITS)
    end = phase_end(waves, number, phase)
    rises = clock_rises(waves)
    rises = rises[rises <= end]
    if len(rises) < 2:
        raise BenchError(f"the clock hardly runs before the end of phase {phase}")
    end -= (rises[-1] - rises[-2]) / 2
    inside = (number == phase)
    if np.any(waves["clip"][inside] > 0.5):
        raise BenchError(f"a search in phase {phase} ran out of range")
    return [float(level_at(waves, name, end)) * 1e3 for name in INPUTS]


def conversion_rises(path, window=MEASURING_WINDOW):
    """Each slice's common-mode rise over comparator 1's, in mV, from the fire times and held levels.

    Every slice must have fired inside the measuring window and after the one before it, since a
    slice that never fired would hold the common mode of the window's end."""
    try:
        with open(path) as stream:
            lines = stream.read().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    rows = {}
    for line in lines[1:]:
        if not line.strip():
            continue
        try:
            index, fire, held = line.split()
            rows[int(index)] = (float(fire), float(held))
        except ValueError:
            raise BenchError(f"{path}: cannot read the line '{line}'") from None
    if sorted(rows) != list(range(1, 7)):
        raise BenchError(f"{path} does not hold exactly comparators 1 to 6")
    fires = [rows[k][0] for k in range(1, 7)]
    if fires[0] <= window[0] or fires[-1] >= window[1]:
        raise BenchError("a slice fired outside the measuring window")
    if any(later <= earlier for earlier, later in zip(fires, fires[1:])):
        raise BenchError("the slices did not fire in conversion order")
    return [(rows[k][1] - rows[1][1]) * 1e3 for k in range(1, 7)]


def figures(waves, calibration_period=CALIBRATION_PERIOD):
    if np.any(waves["miss"] > 0.5):
        raise BenchError("a comparator did not decide within its cycle")
    check_calibration_clock(waves, CALIBRATION, calibration_period)
    before = trip_points(waves, BEFORE)
    after = trip_points(waves, AFTER)
    converting = trip_points(waves, CONVERSION)
    return {
        "before": before,
        "after": after,
        "converting": converting,
        "pretrim_mv": max(abs(value) for value in before),
        "offset_mv": max(abs(value) for value in after),
        "conversion_offset_mv": max(abs(value) for value in converting),
        "improved": sum(abs(late) < abs(early) for early, late in zip(before, after)),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        found = figures(read_waves(os.path.join(folder, "residual_waves.txt"), COLUMNS))
        codes = trim_codes.decode(trim_codes.read_levels(os.path.join(folder, "residual_trim.txt")), vdd)
        rises = conversion_rises(os.path.join(folder, "residual_cm.txt"))
    except BenchError as error:
        print(f"residual_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(trim_codes.lines(codes)))
    rows = zip(found["before"], found["after"], found["converting"])
    for index, (before, after, converting) in enumerate(rows, 1):
        print(f"comparator {index}: trip {before:+.2f} mV before trim, {after:+.2f} mV after,"
              f" {converting:+.2f} mV at its conversion common mode")
    for index, rise in enumerate(rises[1:], 2):
        print(f"conversion_rise{index}_mv = {rise:.3f}")
    print(f"pretrim_mv = {found['pretrim_mv']:.3f}")
    print(f"offset_mv = {found['offset_mv']:.3f}")
    print(f"conversion_offset_mv = {found['conversion_offset_mv']:.3f}")
    print(f"comparators_improved = {found['improved']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
