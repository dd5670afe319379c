#!/usr/bin/env python3
"""Codes, code error and wake-up time of the convert bench, from the waveforms it writes."""

import os
import sys

import numpy as np

import trim_codes
from waves import BenchError, edges, level_at, read_waves

LSB_V = 1.0 / 64
CODE_BITS = ("d5", "d4", "d3", "d2", "d1", "d0")
COLUMNS = ("clk", "pd", "cal", "busy", "done", "vin", *CODE_BITS)
LEVELS = 16


def conversions(waves, vdd):
    """One record a conversion: sampled at a falling clk edge, read just before the next rising edge."""
    half = vdd / 2
    time = waves["time"]
    falls = edges(time, waves["clk"], half, rising=False)
    rises = edges(time, waves["clk"], half, rising=True)
    done_rises = edges(time, waves["done"], half, rising=True)
    found = []
    for sample in falls:
        later = rises[rises > sample]
        if not len(later):
            break
        read = later[0] - 20e-12
        bits = [level_at(waves, name, read) > half for name in CODE_BITS]
        code = sum(int(bit) << (5 - index) for index, bit in enumerate(bits))
        done_in = done_rises[(done_rises > sample) & (done_rises < later[0])]
        found.append({
            "sample": sample,
            "read": read,
            "vin": level_at(waves, "vin", sample),
            "code": code,
            "done": level_at(waves, "done", read) > half,
            "done_at": done_in[0] if len(done_in) else None,
            "cal": level_at(waves, "cal", sample) > half,
            "busy": level_at(waves, "busy", sample) > half,
            "pd": max(level_at(waves, "pd", sample), level_at(waves, "pd", read)) > half,
        })
    return found


def ideal_code(vin):
    return int(np.clip(np.floor(vin / LSB_V) + 32, 0, 63))


def code_error(record):
    return abs(record["code"] - ideal_code(record["vin"]))


def figures(waves, vdd):
    records = conversions(waves, vdd)
    pd_rises = edges(waves["time"], waves["pd"], vdd / 2, rising=True)
    pd_falls = edges(waves["time"], waves["pd"], vdd / 2, rising=False)
    if len(pd_rises) != 1 or len(pd_falls) != 1 or pd_falls[0] < pd_rises[0]:
        raise BenchError("the bench must hold exactly one power-down interval")
    down, release = pd_rises[0], pd_falls[0]

    calibrated = [record for record in records if not record["cal"] and not record["pd"] and record["sample"] < down]
    if any(record["busy"] for record in calibrated):
        raise BenchError("calibration was still running when the input levels started")
    levels = calibrated[-LEVELS:]
    if len(levels) != LEVELS:
        raise BenchError(f"found {len(levels)} level conversions before power-down, not {LEVELS}")
    if not all(record["done"] for record in levels):
        raise BenchError("a level conversion did not raise done")

    after = [record for record in records if record["sample"] > release]
    return {
        "records": records,
        "levels": levels,
        "after": after,
        "code_error_lsb": max(code_error(record) for record in levels),
        "first_valid_ns": first_valid_ns(after, levels[-1]["code"], release),
        "first_code_error_lsb": code_error(after[0]),
        "wake_conversions": len(after),
    }


def first_valid_ns(after, before, release):
    """Release to done of the first code from which every code is within 1 LSB and equal to the code before pd."""
    if not after:
        raise BenchError("no conversion after power-down release")
    valid = [record["done"] and record["code"] == before and code_error(record) <= 1 for record in after]
    first = None
    for index in range(len(after)):
        if all(valid[index:]):
            first = after[index]
            break
    if first is None or first["done_at"] is None:
        raise BenchError("no unbroken run of valid codes after power-down release")
    return (first["done_at"] - release) * 1e9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        found = figures(read_waves(os.path.join(folder, "convert_waves.txt"), COLUMNS), vdd)
        codes = trim_codes.decode(trim_codes.read_levels(os.path.join(folder, "convert_trim.txt")), vdd)
    except BenchError as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(trim_codes.lines(codes)))
    for record in found["levels"]:
        print(f"level vin {record['vin']:+.4f} V  code {record['code']:2d}  ideal {ideal_code(record['vin']):2d}")
    print("codes after release " + " ".join(str(record["code"]) for record in found["after"]))
    print(f"code_error_lsb = {found['code_error_lsb']}")
    print(f"first_valid_ns = {found['first_valid_ns']:.2f}")
    print(f"first_code_error_lsb = {found['first_code_error_lsb']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
