"""trip_post.py against search waveforms with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trip_post  # noqa: E402
from test_convert_post import VDD, Bench  # noqa: E402
from test_trim_codes import pins, write_table  # noqa: E402

LSB = 1 / 64
FIRST = 6


class SearchBench(Bench):
    def __init__(self, cycles, last):
        super().__init__(cycles)
        for name in ("searching", "finished"):
            self.waves[name] = self.waves["pd"] * 0
        self.waves["last"] = self.waves["pd"] * 0 + (VDD if last else 0.0)

    def mark(self, cycle):
        self.waves["searching"][self.span(self.rise(cycle), self.rise(cycle + 1))] = 1.0


def bisect(trip, centre, upper, steps=trip_post.STEPS, error=None):
    """Levels and codes of an ideal search of a converter whose transition lies at trip volts."""
    low, high = centre - LSB, centre + LSB
    level = centre
    found = []
    for _ in range(steps):
        code = upper if level >= trip else upper - 1
        if error is not None:
            code += error(len(found))
        found.append((level, code))
        if level >= trip:
            high = level
        else:
            low = level
        level = (low + high) / 2
    return found


def search_bench(steps=None, last=False):
    steps = steps or (bisect(LSB, LSB, 33) if last else bisect(0.0, 0.0, 32))
    bench = SearchBench(FIRST + len(steps) + 3, last)
    bench.waves["cal"][bench.span(0, bench.rise(3))] = VDD
    bench.waves["busy"][bench.span(0, bench.rise(FIRST - 1))] = VDD
    cycle = FIRST
    for vin, code in steps:
        bench.mark(cycle)
        bench.convert(cycle, vin, code)
        cycle += 1
    bench.waves["finished"][bench.span(bench.rise(cycle), bench.time[-1] + 1)] = 1.0
    bench.convert(cycle, steps[-1][0], steps[-1][1])
    return bench


def figures(bench, tmp_path):
    path = bench.write(tmp_path / "waves.txt")
    return trip_post.figures(trip_post.read_waves(path, trip_post.SEARCH_COLUMNS), VDD)


@pytest.mark.parametrize("last, trip, comparator", [(False, 0.0, 1), (True, LSB, 6)])
def test_ideal_search_brackets_the_trip(tmp_path, last, trip, comparator):
    found = figures(search_bench(last=last), tmp_path)
    assert found["comparator"] == comparator
    low, high = found["trip"]
    assert low < trip <= high
    assert high - low == pytest.approx(2 * LSB / 2 ** trip_post.STEPS, rel=1e-3)
    assert found["bracket_uv"] < 10
    assert found["error_lsb"] == 0


def test_trip_sign_is_kept(tmp_path):
    found = figures(search_bench(bisect(-0.4e-3, 0.0, 32)), tmp_path)
    low, high = found["trip"]
    assert low < -0.4e-3 <= high < 0


def test_offset_trip_costs_one_lsb_near_it(tmp_path):
    found = figures(search_bench(bisect(LSB - 0.7e-3, LSB, 33), last=True), tmp_path)
    low, high = found["trip"]
    assert low < LSB - 0.7e-3 <= high
    assert found["error_lsb"] == 1


@pytest.mark.parametrize("where", [0, 11])
def test_gross_code_anywhere_in_the_search_is_caught(tmp_path, where):
    wrong = bisect(0.0, 0.0, 32, error=lambda index: 16 if index == where else 0)
    assert figures(search_bench(wrong), tmp_path)["error_lsb"] == 16


@pytest.mark.parametrize("first, second", [(2, 4), (4, 2)])
def test_worst_error_in_either_order(tmp_path, first, second):
    errors = {3: first, 8: second}
    steps = bisect(0.0, 0.0, 32, error=lambda index: errors.get(index, 0))
    assert figures(search_bench(steps), tmp_path)["error_lsb"] == 4


def test_a_short_search_fails(tmp_path):
    with pytest.raises(trip_post.BenchError):
        figures(search_bench(bisect(0.0, 0.0, 32, steps=trip_post.STEPS - 1)), tmp_path)


def test_a_search_that_never_crosses_fails(tmp_path):
    stuck = [(vin, 31) for vin, _ in bisect(0.0, 0.0, 32)]
    with pytest.raises(trip_post.BenchError):
        figures(search_bench(stuck), tmp_path)


def test_unfinished_conversions_are_counted(tmp_path):
    bench = search_bench()
    bench.waves["done"][bench.span(bench.fall(FIRST + 2), bench.fall(FIRST + 3))] = 0
    assert figures(bench, tmp_path)["unfinished"] == 1


def test_missing_column_fails(tmp_path):
    path = search_bench().write(tmp_path / "waves.txt")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(searching)", "v(other)")
    path.write_text("\n".join(lines))
    with pytest.raises(trip_post.BenchError):
        trip_post.read_waves(path, trip_post.SEARCH_COLUMNS)


def test_script_prints_figures(tmp_path):
    search_bench().write(tmp_path / "trip_waves.txt")
    write_table(pins([(0, 1), (-1, 0), (0, 0), (0, -2), (0, 0), (1, 0)]), tmp_path / "trip_trim.txt")
    result = subprocess.run([sys.executable, str(ROOT / "benches/trip_post.py")], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "error_lsb = 0" in result.stdout
    assert "bracket_uv = 7.63" in result.stdout
    assert "cal_codes comparator 2 coarse -1 fine +0" in result.stdout


def test_script_exits_nonzero_without_waves(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/trip_post.py")], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error_lsb" not in result.stdout
