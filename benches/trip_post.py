#!/usr/bin/env python3
"""Codes of the trip bench's search near the trimmed trip point of comparator 1 or 6."""

import os
import sys

import trim_codes
from convert_post import COLUMNS, code_error, conversions, ideal_code
from waves import BenchError, level_at, read_waves

SEARCH_COLUMNS = (*COLUMNS, "searching", "finished", "last")
STEPS = 12


def search(waves, vdd):
    """The comparator searched, the lowest code above its transition, and the search's conversions."""
    last = waves["last"] > vdd / 2
    if last.any() != last.all():
        raise BenchError("the choice of transition changes during the run")
    comparator, upper = (6, 33) if last[0] else (1, 32)
    records = []
    for record in conversions(waves, vdd):
        if level_at(waves, "searching", record["sample"]) > 0.5:
            if record["cal"] or record["busy"] or record["pd"]:
                raise BenchError("a search conversion overlaps calibration or power-down")
            records.append(record)
    if len(records) != STEPS:
        raise BenchError(f"the search holds {len(records)} conversions, not {STEPS}")
    return comparator, upper, records


def bracket(records, upper):
    """Largest input read below the transition, smallest read above it, in volts."""
    below = [record["vin"] for record in records if record["code"] < upper]
    above = [record["vin"] for record in records if record["code"] >= upper]
    if not below or not above:
        raise BenchError(f"the search never crossed the transition to code {upper}")
    return max(below), min(above)


def figures(waves, vdd):
    comparator, upper, records = search(waves, vdd)
    low, high = bracket(records, upper)
    return {
        "comparator": comparator,
        "records": records,
        "trip": (low, high),
        "error_lsb": max(code_error(record) for record in records),
        "bracket_uv": (high - low) * 1e6,
        "unfinished": sum(not record["done"] for record in records),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        found = figures(read_waves(os.path.join(folder, "trip_waves.txt"), SEARCH_COLUMNS), vdd)
        codes = trim_codes.decode(trim_codes.read_levels(os.path.join(folder, "trip_trim.txt")), vdd)
    except BenchError as error:
        print(f"trip_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(trim_codes.lines(codes)))
    for record in found["records"]:
        done = "" if record["done"] else "  unfinished"
        print(f"comparator {found['comparator']} search vin {record['vin'] * 1e3:+.4f} mV"
              f"  code {record['code']:2d}  ideal {ideal_code(record['vin']):2d}{done}")
    low, high = found["trip"]
    print(f"comparator {found['comparator']} trip between {low * 1e3:+.4f} and {high * 1e3:+.4f} mV")
    print(f"error_lsb = {found['error_lsb']}")
    print(f"bracket_uv = {found['bracket_uv']:.2f}")
    print(f"unfinished = {found['unfinished']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
