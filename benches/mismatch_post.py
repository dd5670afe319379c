#!/usr/bin/env python3
"""Codes, conversion times and ENOB of the mismatch bench, after calibration by cal_ctrl."""

import os
import sys

import numpy as np

import trim_codes
from convert_post import CODE_BITS, LSB_V, ideal_code
from transitions_post import conversions, transitions
from waves import BenchError, level_at, read_waves

COLUMNS = ("clk", "cal", "busy", "done", "vin", *CODE_BITS)
SINE_CONVERSIONS = 64
SINE_CYCLES = 31
LEVEL_TOLERANCE_V = 2e-6


def quarter_levels():
    """Levels in LSB a quarter LSB either side of every transition, alternating between halves."""
    found = []
    for comparator in range(1, 7):
        upper, lower = transitions(comparator)
        if comparator == 1:
            found += [upper + 0.25, lower - 0.25]
            continue
        for side in (1, -1):
            found += [upper + side * 0.25, lower + side * 0.25]
    return found


def enob(codes, cycles=SINE_CYCLES):
    """ENOB from the SINAD of a coherent sine: the signal bin against every other bin but DC."""
    spectrum = np.abs(np.fft.rfft(np.asarray(codes, dtype=float))) ** 2
    if len(codes) != SINE_CONVERSIONS or cycles >= len(spectrum):
        raise BenchError(f"{len(codes)} sine codes, not {SINE_CONVERSIONS}")
    signal = spectrum[cycles]
    noise = spectrum[1:].sum() - signal
    if signal <= 0:
        raise BenchError("the sine is missing from the codes")
    if noise <= 0:
        return float("inf")
    return (10 * np.log10(signal / noise) - 1.76) / 6.02


def figures(waves, vdd):
    half = vdd / 2
    records = conversions(waves, vdd)
    for record in records:
        sample = record["sample"]
        record["calibrating"] = level_at(waves, "cal", sample) > half or level_at(waves, "busy", sample) > 0.5
    expected = quarter_levels()
    wanted = len(expected) + SINE_CONVERSIONS
    # the bench's last conversion is cut by the run's end, and conversions() leaves it out
    after = records[-wanted:]
    if len(after) != wanted:
        raise BenchError(f"found {len(after)} conversions, not {wanted}")
    if not any(record["calibrating"] for record in records[:-wanted]):
        raise BenchError("the calibration never ran")
    if any(record["calibrating"] for record in after):
        raise BenchError("calibration was still running when the input levels started")
    levels = after[:len(expected)]
    sine = after[len(expected):len(expected) + SINE_CONVERSIONS]
    for record, level in zip(levels, expected):
        if abs(record["vin"] - (level - 32) * LSB_V) > LEVEL_TOLERANCE_V:
            raise BenchError(f"a conversion sampled {record['vin']:+.6f} V where level {level:.2f} LSB was due")
        record["level"] = level
    for record in levels + sine:
        record["ideal"] = ideal_code(record["vin"])
        record["error"] = abs(record["code"] - record["ideal"])
    return {
        "levels": levels,
        "sine": sine,
        "level_error_lsb": max(record["error"] for record in levels),
        "sine_error_lsb": max(record["error"] for record in sine),
        "slowest_done_pct": max(record["done_pct"] for record in levels + sine),
        "unfinished": sum(not record["finished"] for record in levels + sine),
        "enob_bits": enob([record["code"] for record in sine]),
    }


def timing(record):
    if record["never_done"]:
        return f"no done within the period (over {record['done_pct']:.1f}%)"
    if not record["finished"]:
        return f"done at {record['done_pct']:.1f}%, after the clock rose"
    return f"done at {record['done_pct']:.1f}%"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        found = figures(read_waves(os.path.join(folder, "mismatch_waves.txt"), COLUMNS), vdd)
        codes = trim_codes.decode(trim_codes.read_levels(os.path.join(folder, "mismatch_trim.txt")), vdd)
    except BenchError as error:
        print(f"mismatch_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(trim_codes.lines(codes)))
    for record in found["levels"]:
        print(f"level {record['level']:6.2f} LSB  code {record['code']:2d}  ideal {record['ideal']:2d}"
              f"  error {record['error']}  {timing(record)}")
    for index, record in enumerate(found["sine"]):
        print(f"sine {index:2d}  vin {record['vin']:+.5f} V  code {record['code']:2d}  ideal {record['ideal']:2d}"
              f"  error {record['error']}  {timing(record)}")
    print(f"unfinished_conversions = {found['unfinished']}")
    print(f"level_error_lsb = {found['level_error_lsb']}")
    print(f"sine_error_lsb = {found['sine_error_lsb']}")
    print(f"slowest_done_pct = {found['slowest_done_pct']:.1f}")
    print(f"enob_bits = {found['enob_bits']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
