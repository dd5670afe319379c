"""mismatch_post.py against waveforms with known answers."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import mismatch_post  # noqa: E402
from test_convert_post import LSB, VDD, Bench  # noqa: E402
from test_trim_codes import pins, write_table  # noqa: E402
from waves import BenchError  # noqa: E402

LEAD = 6
AMPLITUDE = 0.98 * 32 * LSB


def sine_inputs():
    return [AMPLITUDE * np.sin(2 * np.pi * 31 / 64 * (n + 1)) for n in range(64)]


def ideal(vin):
    return int(np.clip(np.floor(vin / LSB) + 32, 0, 63))


def mismatch_bench(level_codes=None, sine_codes=None, calibrating=LEAD):
    """Calibration over the lead cycles, 22 levels, 64 sine conversions and one more."""
    levels = [(level - 32) * LSB for level in mismatch_post.quarter_levels()]
    inputs = levels + sine_inputs()
    codes = (level_codes or [ideal(vin) for vin in levels]) + (sine_codes or [ideal(vin) for vin in sine_inputs()])
    bench = Bench(LEAD + len(inputs) + 1)
    bench.waves["cal"][bench.span(0, bench.rise(calibrating))] = VDD
    bench.waves["busy"][bench.span(0, bench.rise(calibrating))] = 1.0
    for cycle in range(LEAD):
        bench.convert(cycle, 0.0, 32)
    for index, (vin, code) in enumerate(zip(inputs, codes)):
        bench.convert(LEAD + index, vin, code)
    bench.convert(LEAD + len(inputs), 0.0, 32)
    return bench


def figures(bench, tmp_path):
    waves = mismatch_post.read_waves(bench.write(tmp_path / "waves.txt"), mismatch_post.COLUMNS)
    return mismatch_post.figures(waves, VDD)


def test_quarter_levels():
    levels = mismatch_post.quarter_levels()
    assert len(levels) == 22
    assert levels[:6] == pytest.approx([32.25, 31.75, 48.25, 16.25, 47.75, 15.75])
    assert all((first > 32) != (second > 32) for first, second in zip(levels, levels[1:]))


def test_ideal_codes(tmp_path):
    found = figures(mismatch_bench(), tmp_path)
    assert found["level_error_lsb"] == 0
    assert found["sine_error_lsb"] == 0
    assert found["unfinished"] == 0
    assert 5.5 < found["enob_bits"] < 6.2


def test_enob_of_a_coarser_quantizer():
    # five bits: about one bit less
    codes = [2 * (ideal(vin) // 2) for vin in sine_inputs()]
    assert 4.7 < mismatch_post.enob(codes) < 5.2


def test_two_gross_codes_cost_enob(tmp_path):
    codes = [ideal(vin) for vin in sine_inputs()]
    codes[10] += 4
    codes[40] -= 3
    found = figures(mismatch_bench(sine_codes=codes), tmp_path)
    assert found["sine_error_lsb"] == 4
    assert found["enob_bits"] < 5.0


def test_sine_at_another_bin_fails():
    codes = [ideal(AMPLITUDE * np.sin(2 * np.pi * 5 / 64 * n)) for n in range(64)]
    assert mismatch_post.enob(codes) < 1


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_level_error_in_either_order(tmp_path, worst_first):
    codes = [ideal((level - 32) * LSB) for level in mismatch_post.quarter_levels()]
    codes[2 if worst_first else 15] += 8
    codes[15 if worst_first else 2] -= 1
    assert figures(mismatch_bench(level_codes=codes), tmp_path)["level_error_lsb"] == 8


def test_calibration_into_the_levels_fails(tmp_path):
    with pytest.raises(BenchError):
        figures(mismatch_bench(calibrating=LEAD + 3), tmp_path)


def test_no_calibration_fails(tmp_path):
    with pytest.raises(BenchError):
        figures(mismatch_bench(calibrating=0), tmp_path)


def test_script(tmp_path):
    mismatch_bench().write(tmp_path / "mismatch_waves.txt")
    write_table(pins([(2, -3)] * 6), tmp_path / "mismatch_trim.txt")
    result = subprocess.run([sys.executable, str(ROOT / "benches/mismatch_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "cal_codes comparator 1 coarse +2 fine -3" in result.stdout
    assert "level_error_lsb = 0" in result.stdout
    assert "enob_bits = " in result.stdout


def test_script_without_trim_table_fails(tmp_path):
    mismatch_bench().write(tmp_path / "mismatch_waves.txt")
    result = subprocess.run([sys.executable, str(ROOT / "benches/mismatch_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "enob_bits" not in result.stdout
