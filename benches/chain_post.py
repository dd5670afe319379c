#!/usr/bin/env python3
"""Trip points after calibration read through the ready chain, from the chain residual bench's waveforms."""

import os
import sys

import numpy as np

from residual_post import CALIBRATION_PERIOD, COLUMNS, check_calibration_clock, trip_points
import trim_codes
from waves import BenchError, read_waves

CALIBRATION, AFTER = 1, 2


def figures(waves, calibration_period=CALIBRATION_PERIOD):
    if np.any(waves["miss"] > 0.5):
        raise BenchError("the chain did not raise done within a cycle")
    check_calibration_clock(waves, CALIBRATION, calibration_period)
    after = trip_points(waves, AFTER)
    return {"after": after, "offset_mv": max(abs(value) for value in after)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        found = figures(read_waves(os.path.join(folder, "chain_waves.txt"), COLUMNS))
        codes = trim_codes.decode(trim_codes.read_levels(os.path.join(folder, "chain_trim.txt")), vdd)
    except BenchError as error:
        print(f"chain_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(trim_codes.lines(codes)))
    for index, trip in enumerate(found["after"], 1):
        print(f"comparator {index}: trip {trip:+.2f} mV after trim, through the chain")
    print(f"offset_mv = {found['offset_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
