#!/usr/bin/env python3
"""Codes near the transitions of comparators 5 and 6, and wake-up time, of the margin bench."""

import os
import sys

from convert_post import COLUMNS, code_error, conversions, first_valid_ns
from waves import BenchError, edges, read_waves

LEVELS = 8
BEFORE = 2


def figures(waves, vdd):
    records = conversions(waves, vdd)
    pd_rises = edges(waves["time"], waves["pd"], vdd / 2, rising=True)
    pd_falls = edges(waves["time"], waves["pd"], vdd / 2, rising=False)
    if len(pd_rises) != 1 or len(pd_falls) != 1 or pd_falls[0] < pd_rises[0]:
        raise BenchError("the bench must hold exactly one power-down interval")
    down, release = pd_rises[0], pd_falls[0]

    awake = [record for record in records if not record["pd"] and record["sample"] < down]
    if len(awake) < LEVELS + BEFORE:
        raise BenchError(f"found {len(awake)} conversions before power-down, not {LEVELS + BEFORE}")
    levels = awake[-(LEVELS + BEFORE):-BEFORE]
    before = awake[-BEFORE:]
    if not all(record["done"] for record in levels + before):
        raise BenchError("a conversion before power-down did not raise done")
    if before[0]["code"] != before[1]["code"]:
        raise BenchError("the code before power-down is not settled")
    after = [record for record in records if record["sample"] > release]
    return {
        "levels": levels,
        "before": before[-1],
        "after": after,
        "margin_error_lsb": max(code_error(record) for record in levels),
        "wake_valid_ns": first_valid_ns(after, before[-1]["code"], release),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        found = figures(read_waves(os.path.join(folder, "margin_waves.txt"), COLUMNS), vdd)
    except BenchError as error:
        print(f"margin_post: {error}", file=sys.stderr)
        return 1
    for record in found["levels"]:
        print(f"level vin {record['vin']:+.5f} V  code {record['code']:2d}  error {code_error(record)}")
    print(f"code before power-down {found['before']['code']}, after release "
          + " ".join(str(record["code"]) for record in found["after"]))
    print(f"margin_error_lsb = {found['margin_error_lsb']}")
    print(f"wake_valid_ns = {found['wake_valid_ns']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
