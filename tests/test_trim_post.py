"""trim_post.py against sequencer waveforms with known trip points and well settling."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim_post  # noqa: E402
from waves import BenchError  # noqa: E402

VDD = 1.8
PHASE = 20e-9
STEP = 0.5e-9
RELEASE_PHASE = 17
TAU = 8e-9
WELL_DROP = 0.25


def trip(k, coarse, fine, coarse_mv=3.0, fine_mv=0.6):
    return 2.0 * k - 5.0 + coarse_mv * coarse + fine_mv * fine


def sequence(trip_of=trip, tau=TAU, clip=False, run_after=300e-9):
    """Searches in phases 1..15, a settle phase, pd in phase 17, then a hold until the end."""
    release = (RELEASE_PHASE + 1) * PHASE
    time = np.arange(0, release + run_after, STEP)
    number = np.minimum((time // PHASE).astype(int), RELEASE_PHASE + 1)
    waves = {"time": time, "clk": np.where(np.mod(time, 8e-9) < 2e-9, 1.8, 0.0)}
    for index, name in enumerate(trim_post.PHASE_BITS):
        waves[name] = ((number >> (5 - index)) & 1).astype(float)
    waves["pd"] = np.where(number == RELEASE_PHASE, VDD, 0.0)
    waves["clip"] = np.where((number == 5) & clip, 1.0, 0.0)
    waves["miss"] = np.zeros_like(time)
    holding = (np.mod(time, PHASE) >= 12e-9) & (np.mod(time, PHASE) < 19e-9)
    for k, name in enumerate(trim_post.INPUTS, 1):
        value = np.full_like(time, 0.03)
        for phase, (coarse, fine) in trim_post.SEARCHES.items():
            value = np.where((number == phase) & holding, trip_of(k, coarse, fine) * 1e-3, value)
        waves[name] = value
    for name in trim_post.WELLS:
        if name.startswith("wellp"):
            level = np.where(time < release, VDD, VDD - WELL_DROP * (1 - np.exp(-(time - release) / tau)))
            waves[name] = np.where(number == RELEASE_PHASE, VDD, level)
        else:
            waves[name] = np.full_like(time, VDD)
    return waves


def test_range_and_step():
    found = trim_post.figures(sequence(), VDD)
    assert found["range_mv"] == pytest.approx(15 * 3.0 + 15 * 0.6)
    assert found["fine_step_mv"] == pytest.approx(0.6)
    assert found["backward_steps"] == 0


def first_read_after(time):
    """The first once-a-cycle read (2 ns into each 8 ns clock period) at or after time."""
    return math.ceil((time - 2e-9 + 20e-12) / 8e-9) * 8e-9 + 2e-9 - 20e-12


def test_well_settling_time():
    found = trim_post.figures(sequence(), VDD)
    release = (RELEASE_PHASE + 1) * PHASE
    expected = first_read_after(release + TAU * math.log(WELL_DROP / 1e-3)) - release
    assert found["well_settle_ns"] == pytest.approx(expected * 1e9, abs=0.1)


def test_slower_well_doubles_settling():
    found = trim_post.figures(sequence(tau=2 * TAU), VDD)
    release = (RELEASE_PHASE + 1) * PHASE
    expected = first_read_after(release + 2 * TAU * math.log(WELL_DROP / 1e-3)) - release
    assert found["well_settle_ns"] == pytest.approx(expected * 1e9, abs=0.1)


def test_kicks_between_reads_do_not_count():
    waves = sequence()
    kicked = np.mod(waves["time"], 8e-9) > 3e-9
    waves["wellp3"] = np.where(kicked, waves["wellp3"] + 0.012, waves["wellp3"])
    found = trim_post.figures(waves, VDD)
    release = (RELEASE_PHASE + 1) * PHASE
    expected = first_read_after(release + TAU * math.log(WELL_DROP / 1e-3)) - release
    assert found["well_settle_ns"] == pytest.approx(expected * 1e9, abs=0.1)


@pytest.mark.parametrize("slice_index", [1, 6])
def test_smallest_reach_wins_on_any_slice(slice_index):
    def uneven(k, coarse, fine):
        value = trip(k, coarse, fine)
        if k == slice_index and coarse < 0:
            value = trip(k, 0, 0) - 20.0
        return value

    found = trim_post.figures(sequence(uneven), VDD)
    assert found["range_mv"] == pytest.approx(20.0)


@pytest.mark.parametrize("code", [-8, 7])
def test_largest_fine_step_at_a_carry(code):
    def carry(k, coarse, fine):
        return trip(k, coarse, fine) + (2.4 if coarse == 0 and fine >= code + 1 else 0.0)

    found = trim_post.figures(sequence(carry), VDD)
    assert found["fine_step_mv"] == pytest.approx(3.0)


def test_backward_step_is_counted_and_sized():
    def backward(k, coarse, fine):
        return trip(k, coarse, fine) - (1.5 if k == 3 and coarse == 0 and fine >= 8 else 0.0)

    found = trim_post.figures(sequence(backward), VDD)
    assert found["backward_steps"] == 1
    assert found["fine_step_mv"] == pytest.approx(0.9)


def test_reversed_trim_gives_negative_range():
    found = trim_post.figures(sequence(lambda k, coarse, fine: trip(k, -coarse, -fine)), VDD)
    assert found["range_mv"] < 0


def test_clipped_search_fails():
    with pytest.raises(BenchError):
        trim_post.figures(sequence(clip=True), VDD)


def test_unsettled_well_fails():
    with pytest.raises(BenchError):
        trim_post.figures(sequence(tau=200e-9), VDD)


def test_script_without_table_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/trim_post.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "range_mv" not in result.stdout


def test_script(tmp_path):
    waves = sequence()
    names = trim_post.COLUMNS
    table = np.column_stack([waves["time"], *(waves[name] for name in names)])
    np.savetxt(tmp_path / "trim_waves.txt", table, header="time " + " ".join(f"v({name})" for name in names),
               comments="", fmt="%.6e")
    result = subprocess.run([sys.executable, str(ROOT / "benches/trim_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "range_mv = 54.000" in result.stdout
    assert "fine_step_mv = 0.600" in result.stdout
