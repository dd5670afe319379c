"""Tables that the benches write with wrdata, and edges found in them."""

import numpy as np


class BenchError(Exception):
    pass


def read_waves(path, required):
    """The wrdata table: one time column, then one column a vector, named in its first line."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise BenchError(f"{path} has no table under its header")
    waves = {"time": data[:, 0]}
    for name, column in zip(names[1:], data[:, 1:].T):
        waves[name.lower().removeprefix("v(").removesuffix(")")] = column
    missing = [name for name in required if name not in waves]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    if np.any(np.diff(waves["time"]) <= 0):
        raise BenchError(f"{path}: time does not rise")
    return waves


def edges(time, wave, threshold, rising=True):
    """Times at which wave crosses threshold in one direction, by linear interpolation."""
    above = wave > threshold
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def level_at(waves, name, when):
    return np.interp(when, waves["time"], waves[name])


def phases(waves, bits):
    """The sequencer's phase number at every time point, from its bridged bits (0 or 1 V)."""
    number = np.zeros_like(waves["time"], dtype=int)
    for index, name in enumerate(bits):
        number += (waves[name] > 0.5).astype(int) << (len(bits) - 1 - index)
    return number


def clock_period(waves, threshold):
    rises = edges(waves["time"], waves["clk"], threshold)
    if len(rises) < 3:
        raise BenchError("the clock hardly runs")
    return float(np.median(np.diff(rises)))


def phase_end(waves, number, phase):
    """Time of the last point of a phase, which must exist and end before the run does."""
    where = np.nonzero(number == phase)[0]
    if not len(where):
        raise BenchError(f"phase {phase} never ran")
    if where[-1] == len(number) - 1:
        raise BenchError(f"phase {phase} had not ended when the run stopped")
    return waves["time"][where[-1]]
