import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"


def load_generator():
    spec = importlib.util.spec_from_file_location("ready_chain", XSCHEM / "ready_chain.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_schematics_are_the_generated_ones(tmp_path):
    load_generator().main(str(tmp_path))
    written = sorted(path.name for path in tmp_path.iterdir())
    assert "ready_chain.sch" in written and "ready_bit.sch" in written
    for name in written:
        assert (tmp_path / name).read_text() == (XSCHEM / name).read_text(), name


def test_touching_wires_of_two_nets_fail():
    generator = load_generator()
    sheet = generator.Sheet("check")
    sheet.wire([(0, 0), (100, 0)], "a")
    sheet.wire([(50, 0), (50, 40)], "b")
    with pytest.raises(AssertionError):
        sheet.check()


def test_crossing_wires_pass():
    generator = load_generator()
    sheet = generator.Sheet("check")
    sheet.wire([(0, 0), (100, 0)], "a")
    sheet.wire([(50, -40), (50, 40)], "b")
    sheet.check()



def test_each_deadline_starts_from_its_own_comparator_fire(monkeypatch):
    generator = load_generator()
    placed = {}
    original = generator.Sheet.instance

    def record(sheet, cell, name, x, y, connections, wired=()):
        placed[name] = connections
        return original(sheet, cell, name, x, y, connections, wired)

    monkeypatch.setattr(generator.Sheet, "instance", record)
    generator.draw_chain()
    for k in range(1, 6):
        assert placed["xbit%d" % k]["start"] == "fire%d" % k
        assert placed["xbit%d" % k]["fire"] == "fire%d" % (k + 1)
        assert placed["xbit%d" % k]["cal"] == "cal"
    assert placed["xlatch6"]["start"] == "fire6"
    assert placed["xlatch6"]["cal"] == "cal"
