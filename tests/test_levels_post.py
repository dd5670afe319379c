"""levels_post.py against waveforms with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import levels_post  # noqa: E402
from test_convert_post import LSB, VDD, Bench  # noqa: E402

CENTRES = [2, 62, 6, 58, 10, 54, 14, 50, 18, 46, 22, 42, 26, 38, 30, 34]
QUARTERS = [(58, 1), (6, -1), (38, 1), (26, -1), (35, 1), (29, -1), (59, 1), (5, -1),
            (58, -1), (6, 1), (38, -1), (26, 1), (35, -1), (29, 1), (59, -1), (5, 1)]


def levels():
    centres = [((code - 31.5) * LSB, code) for code in CENTRES]
    quarters = [((code - 32 + 0.25 * side) * LSB, code if side > 0 else code - 1) for code, side in QUARTERS]
    return centres + quarters


def levels_bench(shift=None):
    """One settling cycle, the 32 levels, and one more conversion of the last level."""
    shift = shift or {}
    bench = Bench(35)
    bench.convert(0, 0.0, 32)
    table = levels()
    for index, (vin, code) in enumerate(table + table[-1:]):
        bench.convert(1 + index, vin, code + shift.get(index, 0))
    return bench


def figures(bench, tmp_path):
    waves = levels_post.read_waves(bench.write(tmp_path / "waves.txt"), levels_post.COLUMNS)
    return levels_post.figures(waves, VDD)


def test_exact_codes(tmp_path):
    found = figures(levels_bench(), tmp_path)
    assert [record["code"] for record in found["records"]] == [code for _, code in levels()]
    assert found["centre_error_lsb"] == 0
    assert found["margin_error_lsb"] == 0


@pytest.mark.parametrize("index, centre, margin", [(3, 1, 0), (16, 0, 1), (31, 0, 1)])
def test_error_lands_in_its_own_figure(tmp_path, index, centre, margin):
    found = figures(levels_bench({index: -1}), tmp_path)
    assert (found["centre_error_lsb"], found["margin_error_lsb"]) == (centre, margin)


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_error_in_either_order(tmp_path, worst_first):
    found = figures(levels_bench({16 if worst_first else 31: 3, 31 if worst_first else 16: -1}), tmp_path)
    assert found["margin_error_lsb"] == 3


def test_missing_done_fails(tmp_path):
    bench = levels_bench()
    bench.waves["done"][bench.span(bench.fall(5), bench.fall(6))] = 0
    with pytest.raises(levels_post.BenchError):
        figures(bench, tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(levels_post.BenchError):
        levels_post.read_waves(tmp_path / "absent.txt", levels_post.COLUMNS)
