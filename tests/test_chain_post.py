"""chain_post.py against sequencer waveforms with known trip points."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import chain_post  # noqa: E402
import residual_post  # noqa: E402
from test_residual_post import PHASE, clock, write  # noqa: E402
from test_trim_codes import pins, write_table  # noqa: E402
from waves import BenchError  # noqa: E402

STEP = 0.5e-9
AFTER = [0.4, -1.2, 0.1, 2.6, -0.3, 0.2]


def sequence(after, clip=False, miss=False, last_phase=3, calibration_period=25e-9):
    """Lead, calibration, one search holding its result, then a hold; 100 ns a phase."""
    time = np.arange(0, (last_phase + 1) * PHASE + 10e-9, STEP)
    number = np.minimum((time // PHASE).astype(int), last_phase)
    waves = {"time": time, "clk": clock(time, number, chain_post.CALIBRATION, calibration_period)}
    for index, name in enumerate(residual_post.PHASE_BITS):
        waves[name] = ((number >> (5 - index)) & 1).astype(float)
    waves["clip"] = np.where((number == 2) & clip, 1.0, 0.0)
    waves["miss"] = np.full_like(time, float(miss))
    holding = (np.mod(time, PHASE) >= 90e-9) & (np.mod(time, PHASE) < 99e-9)
    for k, name in enumerate(residual_post.INPUTS):
        waves[name] = np.where(number == 2, np.where(holding, after[k] * 1e-3, 0.02), 0.0)
    return waves


def test_known_trip_points():
    found = chain_post.figures(sequence(AFTER))
    assert found["after"] == pytest.approx(AFTER, abs=1e-6)
    assert found["offset_mv"] == pytest.approx(2.6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    assert chain_post.figures(sequence(AFTER[::order]))["offset_mv"] == pytest.approx(2.6)


def test_negative_offset_counts_by_magnitude():
    assert chain_post.figures(sequence([0.1, -3.4, 0.1, 0.1, 0.1, 0.1]))["offset_mv"] == pytest.approx(3.4)


def test_clipped_search_fails():
    with pytest.raises(BenchError):
        chain_post.figures(sequence(AFTER, clip=True))


def test_fast_calibration_clock_fails():
    with pytest.raises(BenchError):
        chain_post.figures(sequence(AFTER, calibration_period=10e-9))


def test_missed_done_fails():
    with pytest.raises(BenchError):
        chain_post.figures(sequence(AFTER, miss=True))


def test_unfinished_run_fails():
    with pytest.raises(BenchError):
        chain_post.figures(sequence(AFTER, last_phase=2))


def test_script_without_table_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/chain_post.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_script_prints_codes_and_offset(tmp_path):
    write(sequence(AFTER), tmp_path / "chain_waves.txt")
    write_table(pins([(3, -2), (0, 5), (0, 0), (0, 0), (0, 0), (-7, 1)]), tmp_path / "chain_trim.txt")
    result = subprocess.run([sys.executable, str(ROOT / "benches/chain_post.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "cal_codes comparator 1 coarse +3 fine -2" in result.stdout
    assert "cal_codes comparator 6 coarse -7 fine +1" in result.stdout
    assert "offset_mv = 2.600" in result.stdout


def test_script_without_trim_table_fails(tmp_path):
    write(sequence(AFTER), tmp_path / "chain_waves.txt")
    result = subprocess.run([sys.executable, str(ROOT / "benches/chain_post.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout
