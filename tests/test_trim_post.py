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
TAU = 8e-9
WELL_DROP = 0.25
LAST_SEARCH = {1: 33, 2: 11}
RELEASE_PHASE = 13


def trip(k, coarse, fine, coarse_mv=3.0, fine_mv=0.6):
    return 2.0 * k - 5.0 + coarse_mv * coarse + fine_mv * fine


def sequence(part=1, trip_of=trip, tau=TAU, clip=False, run_after=300e-9):
    """The searches of a part in phases 1 onwards; part 2 then settles, holds pd in phase 13 and runs on."""
    last = RELEASE_PHASE + 1 if part == 2 else LAST_SEARCH[1] + 1
    release = last * PHASE
    index = np.arange(round((release + run_after) / STEP))
    time = index * STEP
    number = np.minimum(index // round(PHASE / STEP), last)
    waves = {"time": time, "clk": np.where(index % 16 < 4, 1.8, 0.0)}
    for index, name in enumerate(trim_post.PHASE_BITS):
        waves[name] = ((number >> (5 - index)) & 1).astype(float)
    waves["pd"] = np.where((number == RELEASE_PHASE) & (part == 2), VDD, 0.0)
    waves["clip"] = np.where((number == 5) & clip, 1.0, 0.0)
    waves["miss"] = np.zeros_like(time)
    holding = (np.mod(time, PHASE) >= 12e-9) & (np.mod(time, PHASE) < 19e-9)
    table = trim_post.searches(part)
    for k, name in enumerate(trim_post.INPUTS):
        value = np.full_like(time, 0.03)
        for phase, codes in table.items():
            value = np.where((number == phase) & holding, trip_of(k + 1, *codes[k]) * 1e-3, value)
        waves[name] = value
    for name in trim_post.WELLS:
        if name.startswith("wellp") and part == 2:
            level = np.where(time < release, VDD, VDD - WELL_DROP * (1 - np.exp(-(time - release) / tau)))
            waves[name] = np.where(number == RELEASE_PHASE, VDD, level)
        else:
            waves[name] = np.full_like(time, VDD)
    return waves


# part 1: reach and fine steps of every slice

def test_range_and_step():
    found = trim_post.figures(sequence(), VDD)
    assert found["range_mv"] == pytest.approx(15 * 3.0 + 15 * 0.6)
    assert found["fine_step_mv"] == pytest.approx(0.6)
    assert found["fine_span_mv"] == pytest.approx(18.0)
    assert found["backward_steps"] == 0


def test_every_fine_code_is_measured():
    found = trim_post.figures(sequence(), VDD)
    for own in found["trips"]:
        assert sorted(fine for coarse, fine in own if coarse == 0) == list(range(-15, 16))


@pytest.mark.parametrize("slice_index", [1, 6])
def test_smallest_reach_wins_on_any_slice(slice_index):
    def uneven(k, coarse, fine):
        value = trip(k, coarse, fine)
        if k == slice_index and coarse < 0:
            value = trip(k, 0, 0) - 20.0
        return value

    found = trim_post.figures(sequence(trip_of=uneven), VDD)
    assert found["range_mv"] == pytest.approx(20.0)


@pytest.mark.parametrize("code", [-8, 7])
def test_largest_fine_step_at_a_carry(code):
    def carry(k, coarse, fine):
        return trip(k, coarse, fine) + (2.4 if coarse == 0 and fine >= code + 1 else 0.0)

    found = trim_post.figures(sequence(trip_of=carry), VDD)
    assert found["fine_step_mv"] == pytest.approx(3.0)


@pytest.mark.parametrize("code", [-1, 0, 14])
def test_backward_step_is_counted_and_sized(code):
    def backward(k, coarse, fine):
        return trip(k, coarse, fine) - (1.5 if k == 3 and coarse == 0 and fine >= code + 1 else 0.0)

    found = trim_post.figures(sequence(trip_of=backward), VDD)
    assert found["backward_steps"] == 1
    assert found["fine_step_mv"] == pytest.approx(0.9)


def test_reversed_trim_gives_negative_range():
    found = trim_post.figures(sequence(trip_of=lambda k, coarse, fine: trip(k, -coarse, -fine)), VDD)
    assert found["range_mv"] < 0
    assert found["backward_steps"] == 6 * 30


def test_clipped_search_fails():
    with pytest.raises(BenchError):
        trim_post.figures(sequence(clip=True), VDD)


def test_part_one_with_power_down_fails():
    waves = sequence()
    waves["pd"] = np.where(waves["time"] > 300e-9, VDD, 0.0)
    with pytest.raises(BenchError):
        trim_post.figures(waves, VDD, part=1)


# part 2: code blocks, combined map and well settling

def test_blocks_cover_every_code_once():
    table = trim_post.searches(2)
    coarse = sorted(codes[0] for phase in range(2, 7) for codes in table[phase])
    fine = sorted(codes[1] for phase in range(7, 12) for codes in table[phase])
    assert coarse == fine == list(trim_post.CODES)
    assert [codes[0] for codes in table[2]] == [-15, -10, -5, 1, 6, 11]


def test_shifts_are_taken_from_each_slice_own_zero():
    found = trim_post.figures(sequence(part=2), VDD, part=2)
    assert found["coarse"][-15] == pytest.approx(-45.0)
    assert found["coarse"][11] == pytest.approx(33.0)
    assert found["fine"][15] == pytest.approx(9.0)


def test_map_gap_is_the_fine_step_where_the_fine_span_covers_a_coarse_step():
    found = trim_post.figures(sequence(part=2), VDD, part=2)
    assert found["map_gap_mv"] == pytest.approx(0.6)


@pytest.mark.parametrize("coarse_mv, gap", [(4.0, 1.0), (6.0, 3.0)])
def test_map_gap_where_the_fine_span_falls_short(coarse_mv, gap):
    def short(k, coarse, fine):
        return trip(k, coarse, fine, coarse_mv=coarse_mv, fine_mv=0.1)

    found = trim_post.figures(sequence(part=2, trip_of=short), VDD, part=2)
    assert found["map_gap_mv"] == pytest.approx(gap)


@pytest.mark.parametrize("wide_side", [-1, 1])
def test_widest_coarse_step_on_either_side_sets_the_gap(wide_side):
    def uneven(k, coarse, fine):
        step = 5.0 if coarse * wide_side > 0 else 4.0
        return trip(k, coarse, fine, coarse_mv=step, fine_mv=0.1)

    found = trim_post.figures(sequence(part=2, trip_of=uneven), VDD, part=2)
    assert found["map_gap_mv"] == pytest.approx(2.0)


def test_map_short_of_40_mv_counts_the_rest_as_a_gap():
    def small(k, coarse, fine):
        return trip(k, coarse, fine, coarse_mv=2.0, fine_mv=0.1)

    found = trim_post.figures(sequence(part=2, trip_of=small), VDD, part=2)
    assert found["map_gap_mv"] == pytest.approx(40.0 - 31.5)


# The bench's edges sit between samples, so pd falls 0.25 ns before the phase ends and clk
# 1.75 ns into each 8 ns period.
def first_read_after(time):
    """The first once-a-cycle read, 20 ps before clk falls, at or after time."""
    return math.ceil((time - 1.73e-9) / 8e-9) * 8e-9 + 1.73e-9


def released():
    return (RELEASE_PHASE + 1) * PHASE - STEP / 2


def test_well_settling_time():
    found = trim_post.figures(sequence(part=2), VDD, part=2)
    release = released()
    expected = first_read_after((RELEASE_PHASE + 1) * PHASE + TAU * math.log(WELL_DROP / 1e-3)) - release
    assert found["well_settle_ns"] == pytest.approx(expected * 1e9, abs=0.1)


def test_slower_well_doubles_settling():
    found = trim_post.figures(sequence(part=2, tau=2 * TAU), VDD, part=2)
    release = released()
    expected = first_read_after((RELEASE_PHASE + 1) * PHASE + 2 * TAU * math.log(WELL_DROP / 1e-3)) - release
    assert found["well_settle_ns"] == pytest.approx(expected * 1e9, abs=0.1)


def test_kicks_between_reads_do_not_count():
    waves = sequence(part=2)
    kicked = np.mod(waves["time"], 8e-9) > 3e-9
    waves["wellp3"] = np.where(kicked, waves["wellp3"] + 0.012, waves["wellp3"])
    found = trim_post.figures(waves, VDD, part=2)
    release = released()
    expected = first_read_after((RELEASE_PHASE + 1) * PHASE + TAU * math.log(WELL_DROP / 1e-3)) - release
    assert found["well_settle_ns"] == pytest.approx(expected * 1e9, abs=0.1)


def test_unsettled_well_fails():
    with pytest.raises(BenchError):
        trim_post.figures(sequence(part=2, tau=200e-9), VDD, part=2)


def test_part_two_read_as_part_one_fails():
    with pytest.raises(BenchError):
        trim_post.figures(sequence(part=2), VDD, part=1)


# the script

def write_table(folder, waves):
    names = trim_post.COLUMNS
    table = np.column_stack([waves["time"], *(waves[name] for name in names)])
    np.savetxt(folder / "trim_waves.txt", table, header="time " + " ".join(f"v({name})" for name in names),
               comments="", fmt="%.6e")


def run_script(folder, part=None):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}
    if part is not None:
        env["SIGNOFF_PART"] = part
    return subprocess.run([sys.executable, str(ROOT / "benches/trim_post.py")], env=env,
                          capture_output=True, text=True)


def test_script_without_table_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "range_mv" not in result.stdout


def test_script_part_one(tmp_path):
    write_table(tmp_path, sequence())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "range_mv = 54.000" in result.stdout
    assert "fine_step_mv = 0.600" in result.stdout
    assert "fine_backward_steps = 0" in result.stdout
    assert "map_gap_mv" not in result.stdout


def test_script_part_two(tmp_path):
    write_table(tmp_path, sequence(part=2))
    result = run_script(tmp_path, "2.0")
    assert result.returncode == 0, result.stderr
    assert "map_gap_mv = 0.600" in result.stdout
    assert "range_mv" not in result.stdout


@pytest.mark.parametrize("part", ["3", "two"])
def test_script_with_unknown_part_fails(tmp_path, part):
    write_table(tmp_path, sequence())
    result = run_script(tmp_path, part)
    assert result.returncode != 0
