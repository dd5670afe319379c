"""bank_pex.py on a two-slice bank whose extraction we wrote by hand."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bank_pex"


def run(tmp_path, flat):
    output = tmp_path / "bank.spice"
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "bank_pex.py"), str(flat),
         str(CASES / "schematic.spice"), str(output)],
        capture_output=True, text=True)
    return result, output


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_ports_in_schematic_order(tmp_path):
    result, output = run(tmp_path, CASES / "flat.spice")
    assert result.returncode == 0, result.stderr
    header = [line for line in output.read_text().splitlines() if line.startswith(".subckt")]
    assert header == [".subckt bank inp1 inn1 out1 inp2 inn2 out2 vdd vss"]


def test_leg_copies_merge_and_pair_fingers_stay(tmp_path):
    result, output = run(tmp_path, CASES / "flat.spice")
    assert result.returncode == 0, result.stderr
    found = devices(output.read_text())

    # the m=2 leg of each slice becomes one device, drain and source in the same order
    legs = [words for words in found if "w=0.42" in words]
    assert len(legs) == 2
    assert all("m=2" in words and "mult=2" in words for words in legs)
    assert all(words[1] == "out1" or words[1] == "out2" for words in legs)

    # two fingers on the same nets but separate schematic devices keep a draw each
    inn_fingers = [words for words in found if words[2] == "inn1"]
    assert len(inn_fingers) == 2
    assert not any("m=2" in words for words in inn_fingers)

    # the dummy with every terminal on vdd is dropped
    assert len(found) == 2 + 2 * 4


def test_leg_geometry_averaged_after_swap(tmp_path):
    result, output = run(tmp_path, CASES / "flat.spice")
    assert result.returncode == 0, result.stderr
    leg = next(words for words in devices(output.read_text())
               if "w=0.42" in words and words[1] == "out1")
    values = dict(word.split("=") for word in leg if "=" in word)
    assert float(values["ad"]) == pytest.approx(0.1)
    assert float(values["as"]) == pytest.approx(0.25)


def test_capacitors_summed_by_net_pair(tmp_path):
    result, output = run(tmp_path, CASES / "flat.spice")
    assert result.returncode == 0, result.stderr
    caps = [line.split() for line in output.read_text().splitlines() if line.startswith("C")]
    assert sorted((words[1], words[2], words[3]) for words in caps) == [
        ("inn1", "inp1", "0.25f"), ("out1", "vss", "2f")]


def test_unnamed_net_stops_the_build(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text((CASES / "flat.spice").read_text().replace("x2_tail inp2 out2 vss", "a_12_34# inp2 out2 vss"))
    result, _ = run(tmp_path, flat)
    assert result.returncode != 0
    assert "without a schematic name" in result.stderr
