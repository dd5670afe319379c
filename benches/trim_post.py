#!/usr/bin/env python3
"""Trim reach, fine steps, combined map and well settling of the six slices, from the trim bench's waveforms."""

import os
import sys

import numpy as np

from waves import BenchError, clock_period, edges, level_at, phase_end, phases, read_waves

PHASE_BITS = ("ph5", "ph4", "ph3", "ph2", "ph1", "ph0")
INPUTS = tuple(f"vin{k}" for k in range(1, 7))
WELLS = tuple(f"{side}{k}" for k in range(1, 7) for side in ("wellp", "welln"))
COLUMNS = ("clk", "pd", *PHASE_BITS, "clip", "miss", *INPUTS, *WELLS)
SLICES = len(INPUTS)
SETTLED_MV = 1.0
MAP_SPAN_MV = 40.0

# every code but zero, in the order of the sequencer's chained searches
CODES = tuple(range(-15, 0)) + tuple(range(1, 16))


def block_code(k, round_index):
    """Code of slice k (0 is comparator 1) in a block round of part 2: the codes 5k to 5k+4 of CODES."""
    return CODES[5 * k + round_index]


def searches(part):
    """{phase: [(coarse, fine) of each slice]} of the sequencer's searches in the given part."""
    same = lambda codes: [codes] * SLICES  # noqa: E731
    table = {1: same((0, 0))}
    if part == 1:
        table[2] = same((15, 15))
        table[3] = same((-15, -15))
        for index, code in enumerate(CODES):
            table[4 + index] = same((0, code))
    else:
        for round_index in range(5):
            table[2 + round_index] = [(block_code(k, round_index), 0) for k in range(SLICES)]
            table[7 + round_index] = [(0, block_code(k, round_index)) for k in range(SLICES)]
    return table


def trip_points(waves, number, part):
    """[{(coarse, fine): trip in mV} of each slice] from the input held in the last cycle of each search."""
    found = [{} for _ in range(SLICES)]
    half_period = clock_period(waves, 0.5 * waves["clk"].max()) / 2
    for phase, codes in searches(part).items():
        end = phase_end(waves, number, phase) - half_period
        if np.any(waves["clip"][number == phase] > 0.5):
            raise BenchError(f"the search in phase {phase} ran out of its window")
        for k, name in enumerate(INPUTS):
            found[k][codes[k]] = float(level_at(waves, name, end)) * 1e3
    return found


def fine_steps(trips):
    """Every one-code fine step at coarse 0 of every slice, in mV, signed so that a backward step is negative."""
    steps = []
    for own in trips:
        codes = sorted(fine for coarse, fine in own if coarse == 0)
        if codes != list(range(-15, 16)):
            raise BenchError("the fine codes at coarse 0 are not all measured")
        steps += [own[(0, code + 1)] - own[(0, code)] for code in range(-15, 15)]
    return steps


def shifts(trips, kind):
    """{code: trip shift in mV from the measuring slice's own trip at (0, 0)} for every coarse or fine code."""
    found = {0: 0.0}
    for own in trips:
        for coarse, fine in own:
            code = coarse if kind == "coarse" else fine
            other = fine if kind == "coarse" else coarse
            if code != 0 and other == 0:
                found[code] = own[(coarse, fine)] - own[(0, 0)]
    if sorted(found) != list(range(-15, 16)):
        raise BenchError(f"the {kind} codes are not all measured")
    return found


def map_gap(coarse, fine, span=MAP_SPAN_MV):
    """Largest gap between neighbouring points of the combined map over -span to +span mV.

    The map holds coarse[c] + fine[f] for every pair of codes. Where the map does not reach an end
    of the span, the distance from that end to the nearest point counts as a gap."""
    points = np.sort(np.add.outer(list(coarse.values()), list(fine.values())).ravel())
    below = points[points <= -span]
    above = points[points >= span]
    inside = points[(points > -span) & (points < span)]
    ends = [below[-1] if len(below) else -span, *inside, above[0] if len(above) else span]
    return float(np.max(np.diff(ends)))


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


def figures(waves, vdd, part=1):
    if part not in (1, 2):
        raise BenchError(f"no part {part} in the trim bench")
    if np.any(waves["miss"] > 0.5):
        raise BenchError("a comparator did not decide within its cycle")
    trips = trip_points(waves, phases(waves, PHASE_BITS), part)
    found = {"trips": trips}
    if part == 1:
        if np.any(waves["pd"] > vdd / 2):
            raise BenchError("part 1 of the bench has no power-down")
        up = [own[(15, 15)] - own[(0, 0)] for own in trips]
        down = [own[(0, 0)] - own[(-15, -15)] for own in trips]
        steps = fine_steps(trips)
        found["range_mv"] = min(up + down)
        found["fine_step_mv"] = max(abs(step) for step in steps)
        found["backward_steps"] = sum(step < 0 for step in steps)
        found["fine_span_mv"] = min(own[(0, 15)] - own[(0, -15)] for own in trips)
    else:
        found["coarse"] = shifts(trips, "coarse")
        found["fine"] = shifts(trips, "fine")
        found["map_gap_mv"] = map_gap(found["coarse"], found["fine"])
        found["well_settle_ns"] = well_settle_ns(waves, vdd)
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        part = int(float(os.environ.get("SIGNOFF_PART", "1")))
        found = figures(read_waves(os.path.join(folder, "trim_waves.txt"), COLUMNS), vdd, part)
    except (BenchError, ValueError) as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    codes = sorted({codes for own in found["trips"] for codes in own})
    for coarse, fine in codes:
        row = [own.get((coarse, fine)) for own in found["trips"]]
        text = " ".join("       " if trip is None else f"{trip:+7.2f}" for trip in row)
        print(f"coarse {coarse:+3d} fine {fine:+3d}: {text} mV")
    if part == 1:
        print(f"range_mv = {found['range_mv']:.3f}")
        print(f"fine_step_mv = {found['fine_step_mv']:.3f}")
        print(f"fine_backward_steps = {found['backward_steps']}")
        print(f"fine_span_mv = {found['fine_span_mv']:.3f}")
    else:
        for kind in ("coarse", "fine"):
            text = " ".join(f"{found[kind][code]:+.2f}" for code in range(-15, 16))
            print(f"{kind} shifts, codes -15 to +15: {text} mV")
        print(f"map_gap_mv = {found['map_gap_mv']:.3f}")
        print(f"well_settle_ns = {found['well_settle_ns']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
