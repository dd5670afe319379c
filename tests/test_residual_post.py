"""residual_post.py against sequencer waveforms with known trip points."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import residual_post  # noqa: E402
from test_trim_codes import pins, write_table  # noqa: E402
from waves import BenchError, read_waves  # noqa: E402

STEP = 0.5e-9


PHASE = 100e-9


def clock(time, number, calibration, calibration_period):
    """25% high, stepping every 10 ns except in the calibration phase."""
    start = np.where(number == calibration, calibration * PHASE, 0.0)
    period = np.where(number == calibration, calibration_period, 10e-9)
    return np.where(np.mod(time - start, period) < period / 4, 1.8, 0.0)


def sequence(before, after, converting=None, clip_phase=None, miss=False, last_phase=5, calibration_period=25e-9):
    """Phases 0 to last_phase of 100 ns each; each search ends holding its result."""
    converting = CONVERTING if converting is None else converting
    time = np.arange(0, (last_phase + 1) * PHASE + 10e-9, STEP)
    number = np.minimum((time // PHASE).astype(int), last_phase)
    waves = {"time": time, "clk": clock(time, number, residual_post.CALIBRATION, calibration_period)}
    for index, name in enumerate(residual_post.PHASE_BITS):
        waves[name] = ((number >> (5 - index)) & 1).astype(float)
    waves["clip"] = np.where(number == clip_phase, 1.0, 0.0) if clip_phase is not None else np.zeros_like(time)
    waves["miss"] = np.full_like(time, float(miss))
    for k, name in enumerate(residual_post.INPUTS):
        # a search wanders, holds its result, and in the phase's last nanosecond already moves on
        holding = (np.mod(time, PHASE) >= 90e-9) & (np.mod(time, PHASE) < 99e-9)
        value = np.where(number == 1, 0.02, 0.0)
        value = np.where((number == 1) & holding, before[k] * 1e-3, value)
        value = np.where(number == 3, np.where(holding, after[k] * 1e-3, -0.01), value)
        value = np.where(number == 4, np.where(holding, converting[k] * 1e-3, 0.015), value)
        waves[name] = value
    return waves


def write(waves, path):
    names = ["clk", *residual_post.PHASE_BITS, "clip", "miss", *residual_post.INPUTS]
    table = np.column_stack([waves["time"], *(waves[name] for name in names)])
    np.savetxt(path, table, header="time " + " ".join(f"v({name})" for name in names), comments="", fmt="%.6e")
    return path


BEFORE = [12.0, -31.5, 4.0, -7.25, 20.0, 0.5]
AFTER = [0.4, -1.2, 0.1, 0.9, -0.3, 0.2]
CONVERTING = [0.4, -0.8, 0.6, 1.1, -2.35, 1.9]


def test_known_trip_points():
    found = residual_post.figures(sequence(BEFORE, AFTER))
    assert found["before"] == pytest.approx(BEFORE, abs=1e-6)
    assert found["after"] == pytest.approx(AFTER, abs=1e-6)
    assert found["pretrim_mv"] == pytest.approx(31.5)
    assert found["offset_mv"] == pytest.approx(1.2)
    assert found["converting"] == pytest.approx(CONVERTING, abs=1e-6)
    assert found["conversion_offset_mv"] == pytest.approx(2.35)
    assert found["improved"] == 6


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    found = residual_post.figures(sequence(BEFORE[::order], AFTER[::order], CONVERTING[::order]))
    assert found["pretrim_mv"] == pytest.approx(31.5)
    assert found["offset_mv"] == pytest.approx(1.2)
    assert found["conversion_offset_mv"] == pytest.approx(2.35)


def test_negative_offset_counts_by_magnitude():
    found = residual_post.figures(sequence(BEFORE, [0.1, 0.1, -2.5, 0.1, 0.1, 0.1]))
    assert found["offset_mv"] == pytest.approx(2.5)


def test_conversion_offset_by_magnitude_and_apart():
    found = residual_post.figures(sequence(BEFORE, AFTER, [0.1, 0.1, 0.1, 0.1, 0.1, 2.8]))
    assert found["conversion_offset_mv"] == pytest.approx(2.8)
    assert found["offset_mv"] == pytest.approx(1.2)


def test_clipped_conversion_search_fails():
    with pytest.raises(BenchError):
        residual_post.figures(sequence(BEFORE, AFTER, clip_phase=4))


def test_fast_calibration_clock_fails():
    with pytest.raises(BenchError):
        residual_post.figures(sequence(BEFORE, AFTER, calibration_period=10e-9))


def test_calibration_clock_of_another_period_fails():
    with pytest.raises(BenchError):
        residual_post.figures(sequence(BEFORE, AFTER, calibration_period=20e-9))


def test_worse_after_trim_is_counted():
    found = residual_post.figures(sequence(BEFORE, [13.0, 0.1, 0.1, 0.1, 0.1, 0.1]))
    assert found["improved"] == 5


def test_clipped_search_fails():
    with pytest.raises(BenchError):
        residual_post.figures(sequence(BEFORE, AFTER, clip_phase=1))


def test_missed_decision_fails():
    with pytest.raises(BenchError):
        residual_post.figures(sequence(BEFORE, AFTER, miss=True))


def test_unfinished_run_fails():
    with pytest.raises(BenchError):
        residual_post.figures(sequence(BEFORE, AFTER, last_phase=4))


def test_garbled_table_fails(tmp_path):
    path = write(sequence(BEFORE, AFTER), tmp_path / "residual_waves.txt")
    path.write_text(path.read_text().replace("e-", "e*", 1))
    with pytest.raises(BenchError):
        read_waves(path, residual_post.COLUMNS)


def test_script(tmp_path):
    write(sequence(BEFORE, AFTER), tmp_path / "residual_waves.txt")
    write_table(pins([(-1, 3)] * 6), tmp_path / "residual_trim.txt")
    write_common_modes(FIRES, HELD, tmp_path / "residual_cm.txt")
    result = subprocess.run([sys.executable, str(ROOT / "benches/residual_post.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "offset_mv = 1.200" in result.stdout
    assert "pretrim_mv = 31.500" in result.stdout
    assert "conversion_offset_mv = 2.350" in result.stdout
    assert "cal_codes comparator 6 coarse -1 fine +3" in result.stdout
    assert "conversion_rise6_mv = 3.100" in result.stdout


def test_script_without_trim_table_fails(tmp_path):
    write(sequence(BEFORE, AFTER), tmp_path / "residual_waves.txt")
    result = subprocess.run([sys.executable, str(ROOT / "benches/residual_post.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_script_without_table_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/residual_post.py")], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


FIRES = [8.0e-9, 9.1e-9, 10.3e-9, 11.2e-9, 12.4e-9, 13.5e-9]
HELD = [0.3512, 0.3518, 0.3525, 0.3530, 0.3537, 0.3543]


def write_common_modes(fires, held, path):
    path.write_text("comparator fire held\n" + "".join(f"{k} {fire:g} {level:g}\n" for k, (fire, level) in enumerate(zip(fires, held), 1)))
    return path


def test_rises_over_comparator_one(tmp_path):
    rises = residual_post.conversion_rises(write_common_modes(FIRES, HELD, tmp_path / "cm.txt"))
    assert rises == pytest.approx([0.0, 0.6, 1.3, 1.8, 2.5, 3.1], abs=1e-6)


def test_falling_common_mode_gives_negative_rises(tmp_path):
    rises = residual_post.conversion_rises(write_common_modes(FIRES, HELD[::-1], tmp_path / "cm.txt"))
    assert rises[5] == pytest.approx(-3.1, abs=1e-6)


def test_slice_fired_out_of_order_fails(tmp_path):
    fires = list(FIRES)
    fires[2], fires[3] = fires[3], fires[2]
    with pytest.raises(BenchError):
        residual_post.conversion_rises(write_common_modes(fires, HELD, tmp_path / "cm.txt"))


def test_slice_fired_after_the_window_fails(tmp_path):
    with pytest.raises(BenchError):
        residual_post.conversion_rises(write_common_modes(FIRES[:5] + [27e-9], HELD, tmp_path / "cm.txt"))


def test_missing_comparator_fails(tmp_path):
    with pytest.raises(BenchError):
        residual_post.conversion_rises(write_common_modes(FIRES[:5], HELD[:5], tmp_path / "cm.txt"))


def test_garbled_common_modes_fail(tmp_path):
    path = write_common_modes(FIRES, HELD, tmp_path / "cm.txt")
    path.write_text(path.read_text().replace("0.3525", "0.35x5"))
    with pytest.raises(BenchError):
        residual_post.conversion_rises(path)


def test_missing_common_modes_fail(tmp_path):
    with pytest.raises(BenchError):
        residual_post.conversion_rises(tmp_path / "absent.txt")
