"""transitions_post.py against waveforms with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import transitions_post  # noqa: E402
from test_convert_post import LSB, PERIOD, VDD, Bench  # noqa: E402
from waves import BenchError  # noqa: E402

PHASE = 0.75 * PERIOD


def ideal(level):
    return int(level // 1)


def transitions_bench(group=1, codes=None, done_after=None, never_done=(), order=None):
    """A settling conversion at code 31, the group's levels, then one more conversion."""
    levels = [level for _, level in transitions_post.levels(group)]
    if order:
        levels = [levels[index] for index in order]
    codes = codes or [ideal(level) for level in levels]
    done_after = done_after or {}
    bench = Bench(len(levels) + 3)
    bench.convert(0, -0.5 * LSB, 31)
    for index, (level, code) in enumerate(zip(levels, codes)):
        bench.convert(1 + index, (level - 32) * LSB, code, done_after=done_after.get(index, 8e-9),
                      done=index not in never_done)
    bench.convert(len(levels) + 1, 0.0, 32)
    return bench


def figures(bench, tmp_path):
    waves = transitions_post.read_waves(bench.write(tmp_path / "waves.txt"), transitions_post.COLUMNS)
    return transitions_post.figures(waves, VDD)


def test_levels_of_each_group():
    first = transitions_post.levels(1)
    second = transitions_post.levels(2)
    assert len(first) + len(second) == 66
    assert [level for _, level in first[:6]] == pytest.approx([32.03, 31.97, 32.1, 31.9, 32.25, 31.75])
    assert [level for _, level in first[6:10]] == pytest.approx([48.03, 16.03, 47.97, 15.97])
    assert [level for _, level in second[-2:]] == pytest.approx([62.75, 0.75])
    every = {round(level - offset) for _, level in first + second for offset in (0.03, -0.03, 0.1, -0.1, 0.25, -0.25)
             if abs(level - offset - round(level - offset)) < 1e-9}
    assert every == {32, 48, 16, 56, 8, 60, 4, 62, 2, 63, 1}


def test_levels_alternate_between_halves():
    for group in (1, 2):
        halves = [level > 32 for _, level in transitions_post.levels(group)]
        assert all(first != second for first, second in zip(halves, halves[1:]))


def test_exact_codes(tmp_path):
    found = figures(transitions_bench(), tmp_path)
    assert found["group"] == 1
    assert len(found["records"]) == 30
    assert found["error_lsb"] == 0
    assert found["unfinished"] == 0
    assert found["slowest_done_pct"] == pytest.approx(100 * 8e-9 / PHASE, abs=0.1)


def test_second_group_is_found(tmp_path):
    found = figures(transitions_bench(group=2), tmp_path)
    assert found["group"] == 2
    assert len(found["records"]) == 36
    assert found["records"][-1]["ideal"] == 0


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_error_in_either_order(tmp_path, worst_first):
    levels = [level for _, level in transitions_post.levels(1)]
    codes = [ideal(level) for level in levels]
    codes[6 if worst_first else 21] += 12
    codes[21 if worst_first else 6] -= 1
    found = figures(transitions_bench(codes=codes), tmp_path)
    assert found["error_lsb"] == 12


@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_done_in_either_order(tmp_path, slow_first):
    done_after = {4 if slow_first else 27: 15e-9, 27 if slow_first else 4: 10e-9}
    found = figures(transitions_bench(done_after=done_after), tmp_path)
    assert found["slowest_done_pct"] == pytest.approx(80.0, abs=0.1)
    assert found["unfinished"] == 0


def test_only_quarter_levels_set_the_slowest_done(tmp_path):
    # levels 0 and 3 lie 0.03 and 0.1 LSB from comparator 1's transition
    found = figures(transitions_bench(done_after={0: 16e-9, 3: 15e-9, 26: 12e-9}), tmp_path)
    assert found["slowest_done_pct"] == pytest.approx(100 * 12e-9 / PHASE, abs=0.1)
    assert found["slowest_done_all_pct"] == pytest.approx(100 * 16e-9 / PHASE, abs=0.1)


def test_done_after_the_clock_rose_counts_over_100(tmp_path):
    found = figures(transitions_bench(done_after={5: 20e-9}), tmp_path)
    assert found["slowest_done_pct"] == pytest.approx(100 * 20e-9 / PHASE, abs=0.1)
    assert found["unfinished"] == 1
    assert "after the clock rose" in transitions_post.describe(found["records"][5])


def test_never_done_counts_as_the_whole_period(tmp_path):
    found = figures(transitions_bench(never_done=(17,)), tmp_path)
    assert found["slowest_done_pct"] == pytest.approx(100 * PERIOD / PHASE, abs=0.1)
    assert found["unfinished"] == 1
    assert "no done" in transitions_post.describe(found["records"][17])


def test_levels_out_of_order_fail(tmp_path):
    order = list(range(30))
    order[10], order[11] = order[11], order[10]
    with pytest.raises(BenchError):
        figures(transitions_bench(order=order), tmp_path)


def test_too_few_conversions_fail(tmp_path):
    bench = transitions_bench()
    keep = bench.time < bench.fall(20)
    bench.time = bench.time[keep]
    bench.clk = bench.clk[keep]
    bench.waves = {name: wave[keep] for name, wave in bench.waves.items()}
    with pytest.raises(BenchError):
        figures(bench, tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        transitions_post.read_waves(tmp_path / "absent.txt", transitions_post.COLUMNS)


def test_script(tmp_path):
    transitions_bench(group=2).write(tmp_path / "transitions_waves.txt")
    result = subprocess.run([sys.executable, str(ROOT / "benches/transitions_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "comparator 6 level  62.75 LSB  code 62  ideal 62  error 0" in result.stdout
    assert "error_lsb = 0" in result.stdout
    assert "slowest_done_pct = 42.7" in result.stdout


def test_script_without_waves_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/transitions_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "error_lsb" not in result.stdout
