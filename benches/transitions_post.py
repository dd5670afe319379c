#!/usr/bin/env python3
"""Codes and conversion times of the transitions bench, levels just either side of every comparator's transitions."""

import os
import sys

from convert_post import CODE_BITS, LSB_V, ideal_code
from waves import BenchError, edges, level_at, read_waves

COLUMNS = ("clk", "done", "vin", *CODE_BITS)
OFFSETS_LSB = (0.03, 0.1, 0.25)
GROUPS = {1: (1, 2, 3), 2: (4, 5, 6)}
# the deck samples each level within a microvolt of its value
LEVEL_TOLERANCE_V = 2e-6


def transitions(comparator):
    """Upper and lower transition decided by a comparator; comparator 1 decides only 32."""
    if comparator == 1:
        return 32, 32
    return 64 - 2 ** (6 - comparator), 2 ** (6 - comparator)


def levels(group):
    """Input levels in LSB, in the order that the deck applies them, alternating between halves."""
    if group not in GROUPS:
        raise BenchError(f"no group {group}; the groups are {', '.join(map(str, GROUPS))}")
    found = []
    for comparator in GROUPS[group]:
        upper, lower = transitions(comparator)
        for offset in OFFSETS_LSB:
            if comparator == 1:
                found += [(comparator, upper + offset), (comparator, lower - offset)]
                continue
            for side in (1, -1):
                found += [(comparator, upper + side * offset), (comparator, lower + side * offset)]
    return found


def conversions(waves, vdd):
    """Every conversion: sampled at a falling clk edge and read just before the next rising one.

    Done is looked for up to the next falling edge, so that a conversion finished only after the
    clock rose shows as more than 100% of the phase. One that never raised done within the period
    reads as the whole period, a lower bound."""
    half = vdd / 2
    time = waves["time"]
    falls = edges(time, waves["clk"], half, rising=False)
    rises = edges(time, waves["clk"], half, rising=True)
    done_rises = edges(time, waves["done"], half, rising=True)
    found = []
    for sample, next_sample in zip(falls, falls[1:]):
        later = rises[(rises > sample) & (rises < next_sample)]
        if len(later) != 1:
            raise BenchError("the clock does not rise once between two falling edges")
        read = later[0] - 20e-12
        code = sum(int(level_at(waves, name, read) > half) << (5 - index) for index, name in enumerate(CODE_BITS))
        phase = later[0] - sample
        done_in = done_rises[(done_rises > sample) & (done_rises < next_sample)]
        finished = bool(len(done_in)) and done_in[0] < later[0]
        done_at = done_in[0] if len(done_in) else next_sample
        found.append({
            "sample": sample,
            "vin": float(level_at(waves, "vin", sample)),
            "code": code,
            "finished": finished,
            "never_done": not len(done_in),
            "done_pct": 100 * (done_at - sample) / phase,
        })
    return found


def group_of(vin):
    """The group whose first level the first level conversion sampled."""
    for group in GROUPS:
        if abs(vin - (levels(group)[0][1] - 32) * LSB_V) <= LEVEL_TOLERANCE_V:
            return group
    raise BenchError(f"the first level conversion sampled {vin:+.6f} V, the first level of no group")


def figures(waves, vdd):
    # the first conversion settles the bench, and the last one's period is cut by the run's end
    records = conversions(waves, vdd)[1:]
    if not records:
        raise BenchError("no level conversion")
    group = group_of(records[0]["vin"])
    expected = levels(group)
    if len(records) < len(expected):
        raise BenchError(f"found {len(records)} level conversions, not {len(expected)}")
    records = records[:len(expected)]
    for record, (comparator, level) in zip(records, expected):
        if abs(record["vin"] - (level - 32) * LSB_V) > LEVEL_TOLERANCE_V:
            raise BenchError(f"a conversion sampled {record['vin']:+.6f} V where level {level:.2f} LSB was due")
        record["comparator"] = comparator
        record["level"] = level
        record["ideal"] = ideal_code(record["vin"])
        record["error"] = abs(record["code"] - record["ideal"])
    # The conversion-time row is judged on the quarter-LSB levels; nearer ones may be forced.
    quarter = [record for record in records if abs(abs(record["level"] - round(record["level"])) - 0.25) < 1e-9]
    return {
        "group": group,
        "records": records,
        "error_lsb": max(record["error"] for record in records),
        "slowest_done_pct": max(record["done_pct"] for record in quarter),
        "slowest_done_all_pct": max(record["done_pct"] for record in records),
        "unfinished": sum(not record["finished"] for record in records),
    }


def describe(record):
    if record["never_done"]:
        timing = f"no done within the period (over {record['done_pct']:.1f}% of the phase)"
    elif not record["finished"]:
        timing = f"done at {record['done_pct']:.1f}% of the phase, after the clock rose"
    else:
        timing = f"done at {record['done_pct']:.1f}% of the phase"
    return (f"comparator {record['comparator']} level {record['level']:6.2f} LSB  code {record['code']:2d}"
            f"  ideal {record['ideal']:2d}  error {record['error']}  {timing}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        found = figures(read_waves(os.path.join(folder, "transitions_waves.txt"), COLUMNS), vdd)
    except BenchError as error:
        print(f"transitions_post: {error}", file=sys.stderr)
        return 1
    print(f"group {found['group']}, comparators {', '.join(map(str, GROUPS[found['group']]))}")
    for record in found["records"]:
        print(describe(record))
    print(f"unfinished_conversions = {found['unfinished']}")
    print(f"error_lsb = {found['error_lsb']}")
    print(f"slowest_done_pct = {found['slowest_done_pct']:.1f}")
    print(f"slowest_done_all_pct = {found['slowest_done_all_pct']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
