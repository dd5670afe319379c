"""trim_codes.py against trim pin levels with known codes."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim_codes  # noqa: E402
from waves import BenchError  # noqa: E402

VDD = 1.8


def pins(codes, vdd=VDD):
    """Levels of the 60 pins for signed (coarse, fine) pairs, comparator 1 first."""
    levels = []
    for coarse, fine in codes:
        for value in (coarse, fine):
            magnitude = abs(value)
            levels += [vdd * (magnitude >> weight & 1) for weight in range(4)]
            levels.append(vdd if value < 0 else 0.0)
    return levels


def write_table(levels, path):
    path.write_text("pin level\n" + "".join(f"{index} {level:g}\n" for index, level in enumerate(levels)))
    return path


CODES = [(-1, 3), (15, -8), (0, 0), (2, -1), (-15, 7), (4, 12)]


def test_codes_of_every_comparator_in_order():
    assert trim_codes.decode(pins(CODES), VDD) == [
        ("-1", "+3"), ("+15", "-8"), ("+0", "+0"), ("+2", "-1"), ("-15", "+7"), ("+4", "+12")]


def test_coarse_and_fine_are_not_swapped():
    assert trim_codes.decode(pins([(1, 8)] * 6), VDD)[0] == ("+1", "+8")
    assert trim_codes.decode(pins([(8, 1)] * 6), VDD)[0] == ("+8", "+1")


def test_sign_without_magnitude_reads_minus_zero():
    levels = pins([(0, 0)] * 6)
    levels[4] = VDD
    assert trim_codes.decode(levels, VDD)[0] == ("-0", "+0")


def test_levels_scale_with_the_supply():
    assert trim_codes.decode(pins(CODES, 1.62), 1.62) == trim_codes.decode(pins(CODES), VDD)


def test_printed_lines():
    assert trim_codes.lines(trim_codes.decode(pins(CODES), VDD))[0] == "cal_codes comparator 1 coarse -1 fine +3"
    assert trim_codes.lines(trim_codes.decode(pins(CODES), VDD))[5] == "cal_codes comparator 6 coarse +4 fine +12"


def test_level_between_logic_levels_fails():
    levels = pins(CODES)
    levels[17] = VDD / 2
    with pytest.raises(BenchError):
        trim_codes.decode(levels, VDD)


def test_table_round_trip(tmp_path):
    path = write_table(pins(CODES), tmp_path / "trim.txt")
    assert trim_codes.decode(trim_codes.read_levels(path), VDD)[1] == ("+15", "-8")


def test_missing_pin_fails(tmp_path):
    path = write_table(pins(CODES)[:59], tmp_path / "trim.txt")
    with pytest.raises(BenchError):
        trim_codes.read_levels(path)


def test_garbled_line_fails(tmp_path):
    path = write_table(pins(CODES), tmp_path / "trim.txt")
    path.write_text(path.read_text().replace("12 ", "12 x", 1))
    with pytest.raises(BenchError):
        trim_codes.read_levels(path)


def test_repeated_pin_fails(tmp_path):
    path = write_table(pins(CODES), tmp_path / "trim.txt")
    path.write_text(path.read_text().replace("\n13 ", "\n12 ", 1))
    with pytest.raises(BenchError):
        trim_codes.read_levels(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError):
        trim_codes.read_levels(tmp_path / "absent.txt")
