"""margin_post.py against waveforms with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import margin_post  # noqa: E402
from test_convert_post import LSB, VDD, Bench  # noqa: E402

QUARTERS = [(58, 1), (6, -1), (39, 1), (25, -1), (58, -1), (6, 1), (39, -1), (25, 1)]
WAKE = 58


def quarter(transition, side):
    return (transition - 32 + 0.25 * side) * LSB


def ideal(transition, side):
    return transition if side > 0 else transition - 1


def margin_bench(codes=None, wake=(WAKE,) * 8, before=(WAKE, WAKE)):
    """One settling cycle, 8 levels, two conversions at the wake level, pd for 4 cycles, 8 after."""
    codes = codes or [ideal(*level) for level in QUARTERS]
    bench = Bench(24)
    bench.convert(0, 0.0, 32)
    for index, code in enumerate(codes):
        bench.convert(1 + index, quarter(*QUARTERS[index]), code)
    for index, code in enumerate(before):
        bench.convert(9 + index, (WAKE - 31.5) * LSB, code)
    bench.waves["pd"][bench.span(bench.rise(11) + 12.5e-9, bench.rise(15) + 12.5e-9)] = VDD
    for index, code in enumerate(wake):
        bench.convert(15 + index, (WAKE - 31.5) * LSB, code)
    return bench


def figures(bench, tmp_path):
    waves = margin_post.read_waves(bench.write(tmp_path / "waves.txt"), margin_post.COLUMNS)
    return margin_post.figures(waves, VDD)


def test_exact_codes_give_zero(tmp_path):
    found = figures(margin_bench(), tmp_path)
    assert [record["code"] for record in found["levels"]] == [ideal(*level) for level in QUARTERS]
    assert found["margin_error_lsb"] == 0


def test_quarter_levels_round_to_their_side():
    assert margin_post.code_error({"code": 58, "vin": quarter(58, 1)}) == 0
    assert margin_post.code_error({"code": 58, "vin": quarter(58, -1)}) == 1
    assert margin_post.code_error({"code": 5, "vin": quarter(5, -1)}) == 1
    assert margin_post.code_error({"code": 4, "vin": quarter(5, -1)}) == 0


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_error_in_either_order(tmp_path, worst_first):
    codes = [ideal(*level) for level in QUARTERS]
    codes[0 if worst_first else 7] -= 2
    codes[7 if worst_first else 0] += 1
    assert figures(margin_bench(codes), tmp_path)["margin_error_lsb"] == 2


def test_wakeup_counts_from_release_to_done(tmp_path):
    bench = margin_bench(wake=(57, 58, 59, 58, 58, 58, 58, 58))
    expected = (bench.fall(18) + 8e-9) - (bench.rise(15) + 12.5e-9)
    assert figures(bench, tmp_path)["wake_valid_ns"] == pytest.approx(expected * 1e9, abs=0.05)


def test_late_toggle_breaks_the_run(tmp_path):
    with pytest.raises(margin_post.BenchError):
        figures(margin_bench(wake=(58, 58, 58, 58, 58, 58, 58, 59)), tmp_path)


def test_unsettled_code_before_power_down_fails(tmp_path):
    with pytest.raises(margin_post.BenchError):
        figures(margin_bench(before=(57, 58)), tmp_path)


def test_missing_done_fails(tmp_path):
    bench = margin_bench()
    bench.waves["done"][bench.span(bench.fall(5), bench.fall(6))] = 0
    with pytest.raises(margin_post.BenchError):
        figures(bench, tmp_path)


def test_script_exits_nonzero_without_waves(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/margin_post.py")], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "margin_error_lsb" not in result.stdout


def test_script_prints_figures(tmp_path):
    margin_bench().write(tmp_path / "margin_waves.txt")
    result = subprocess.run([sys.executable, str(ROOT / "benches/margin_post.py")], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "margin_error_lsb = 0" in result.stdout
    assert "wake_valid_ns = " in result.stdout
