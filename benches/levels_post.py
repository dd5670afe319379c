#!/usr/bin/env python3
"""Codes of the margin bench: code centres and levels a quarter LSB from single transitions."""

import os
import sys

from convert_post import CODE_BITS, ideal_code
from waves import BenchError, edges, level_at, read_waves

COLUMNS = ("clk", "done", "vin", *CODE_BITS)
CENTRES = 16
MARGINS = 16


def level_codes(waves, vdd):
    """Code and input of every conversion whose input level is held, read just before the next rising clk edge."""
    half = vdd / 2
    time = waves["time"]
    falls = edges(time, waves["clk"], half, rising=False)
    rises = edges(time, waves["clk"], half, rising=True)
    found = []
    for sample in falls:
        later = rises[rises > sample]
        if not len(later):
            break
        read = later[0] - 20e-12
        code = sum(int(level_at(waves, name, read) > half) << (5 - index) for index, name in enumerate(CODE_BITS))
        found.append({"vin": float(level_at(waves, "vin", sample)), "code": code,
                      "done": bool(level_at(waves, "done", read) > half)})
    return found


def figures(waves, vdd):
    # the bench converts once more after the last level
    records = level_codes(waves, vdd)[-(CENTRES + MARGINS + 1):-1]
    if len(records) != CENTRES + MARGINS:
        raise BenchError(f"found {len(records)} level conversions, not {CENTRES + MARGINS}")
    if not all(record["done"] for record in records):
        raise BenchError("a level conversion did not raise done")
    errors = [abs(record["code"] - ideal_code(record["vin"])) for record in records]
    return {
        "records": records,
        "centre_error_lsb": max(errors[:CENTRES]),
        "margin_error_lsb": max(errors[CENTRES:]),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        found = figures(read_waves(os.path.join(folder, "levels_waves.txt"), COLUMNS), vdd)
    except BenchError as error:
        print(f"levels_post: {error}", file=sys.stderr)
        return 1
    for record in found["records"]:
        print(f"level vin {record['vin']:+.5f} V  code {record['code']:2d}  ideal {ideal_code(record['vin']):2d}")
    print(f"centre_error_lsb = {found['centre_error_lsb']}")
    print(f"margin_error_lsb = {found['margin_error_lsb']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
