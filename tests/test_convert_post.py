"""convert_post.py against waveforms with known answers."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import convert_post  # noqa: E402
from test_trim_codes import pins, write_table  # noqa: E402

VDD = 1.8
PERIOD = 25e-9
STEP = 10e-12
LSB = 1 / 64


def centre(code):
    return (code - 31.5) * LSB


class Bench:
    """Waveforms of a converter whose outputs hold only from done to the next falling clk edge."""

    def __init__(self, cycles):
        self.time = np.arange(0, cycles * PERIOD, STEP)
        phase = np.mod(self.time - 1e-9, PERIOD)
        self.clk = np.where((phase >= 0) & (phase < PERIOD / 4), VDD, 0.0)
        self.waves = {name: np.zeros_like(self.time) for name in ("pd", "cal", "busy", "done", "vin", *convert_post.CODE_BITS)}

    def rise(self, cycle):
        return cycle * PERIOD + 1e-9

    def fall(self, cycle):
        return self.rise(cycle) + PERIOD / 4

    def span(self, start, stop):
        return (self.time >= start) & (self.time < stop)

    def convert(self, cycle, vin, code, done_after=8e-9, done=True):
        """Input sampled at the falling edge of cycle, code valid from done until the next falling edge."""
        self.waves["vin"][self.span(self.rise(cycle) - 5e-9, self.fall(cycle) + 1e-9)] = vin
        if done:
            hold = self.span(self.fall(cycle) + done_after, self.fall(cycle + 1))
            self.waves["done"][hold] = VDD
        else:
            hold = self.span(self.fall(cycle) + done_after, self.fall(cycle + 1))
        for index, name in enumerate(convert_post.CODE_BITS):
            if code >> (5 - index) & 1:
                self.waves[name][hold] = VDD

    def write(self, path):
        names = ["clk", *self.waves]
        table = np.column_stack([self.time, self.clk, *self.waves.values()])
        header = "time " + " ".join(f"v({name})" if name != "busy" else name for name in names)
        np.savetxt(path, table, header=header, comments="", fmt="%.6e")
        return path


LEVEL_CODES = [2, 62, 6, 58, 10, 54, 14, 50, 18, 46, 22, 42, 26, 38, 30, 34]


def typical(codes=LEVEL_CODES, wake=(34,) * 6, skip_wake_done=()):
    bench = Bench(38)
    bench.waves["cal"][bench.span(0, bench.rise(8))] = VDD
    bench.waves["busy"][bench.span(0, bench.rise(8))] = VDD
    for index, code in enumerate(codes):
        bench.convert(10 + index, centre(LEVEL_CODES[index]), code)
    bench.waves["pd"][bench.span(bench.rise(26) + 12.5e-9, bench.rise(30) + 12.5e-9)] = VDD
    for index, code in enumerate(wake):
        bench.convert(31 + index, centre(34), code, done=index not in skip_wake_done)
    return bench


def figures(bench, tmp_path):
    return convert_post.figures(convert_post.read_waves(bench.write(tmp_path / "waves.txt"), convert_post.COLUMNS), VDD)


def test_ideal_converter_has_no_error(tmp_path):
    found = figures(typical(), tmp_path)
    assert [record["code"] for record in found["levels"]] == LEVEL_CODES
    assert found["code_error_lsb"] == 0


def test_wakeup_is_done_of_first_conversion_after_release(tmp_path):
    # release at rise(30) + 12.5 ns, first sample at fall(31), done 8 ns later
    bench = typical()
    expected = (bench.fall(31) + 8e-9) - (bench.rise(30) + 12.5e-9)
    found = figures(bench, tmp_path)
    assert found["first_valid_ns"] == pytest.approx(expected * 1e9, abs=0.05)


def test_ideal_code_follows_sign_and_scale():
    assert convert_post.ideal_code(centre(40)) == 40
    assert convert_post.ideal_code(-centre(40)) == 23
    assert convert_post.ideal_code(0.0) == 32
    assert convert_post.ideal_code(-1e-6) == 31
    assert convert_post.ideal_code(2 * centre(40)) == 49


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_error_in_either_order(tmp_path, worst_first):
    codes = list(LEVEL_CODES)
    codes[0 if worst_first else 14] += 3
    codes[14 if worst_first else 0] += 1
    found = figures(typical(codes), tmp_path)
    assert found["code_error_lsb"] == 3


def test_lucky_code_during_settling_is_not_valid(tmp_path):
    bench = typical(wake=(34, 20, 34, 34, 34, 34))
    found = figures(bench, tmp_path)
    expected = (bench.fall(33) + 8e-9) - (bench.rise(30) + 12.5e-9)
    assert found["first_valid_ns"] == pytest.approx(expected * 1e9, abs=0.05)


def test_code_must_equal_the_one_before_power_down(tmp_path):
    bench = typical(wake=(35, 35, 34, 34, 34, 34))
    found = figures(bench, tmp_path)
    expected = (bench.fall(33) + 8e-9) - (bench.rise(30) + 12.5e-9)
    assert found["first_valid_ns"] == pytest.approx(expected * 1e9, abs=0.05)


@pytest.mark.parametrize("first, error", [(34, 0), (35, 1), (33, 1), (36, 2)])
def test_first_code_error_after_release(tmp_path, first, error):
    found = figures(typical(wake=(first, 34, 34, 34, 34, 34)), tmp_path)
    assert found["first_code_error_lsb"] == error


def test_first_code_error_reads_the_first_conversion_alone(tmp_path):
    found = figures(typical(wake=(34, 36, 34, 34, 34, 34)), tmp_path)
    assert found["first_code_error_lsb"] == 0


def test_no_valid_run_fails(tmp_path):
    with pytest.raises(convert_post.BenchError):
        figures(typical(wake=(34, 34, 34, 34, 34, 20)), tmp_path)


def test_busy_calibration_fails(tmp_path):
    bench = typical()
    bench.waves["busy"][:] = VDD
    with pytest.raises(convert_post.BenchError):
        figures(bench, tmp_path)


def test_missing_done_fails(tmp_path):
    bench = typical()
    bench.waves["done"][bench.span(bench.fall(12), bench.fall(13))] = 0
    with pytest.raises(convert_post.BenchError):
        figures(bench, tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(convert_post.BenchError):
        convert_post.read_waves(tmp_path / "absent.txt", convert_post.COLUMNS)


def test_garbled_file_fails(tmp_path):
    path = typical().write(tmp_path / "waves.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(convert_post.BenchError):
        convert_post.read_waves(path, convert_post.COLUMNS)


def test_missing_column_fails(tmp_path):
    path = typical().write(tmp_path / "waves.txt")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(d3)", "v(x3)")
    path.write_text("\n".join(lines))
    with pytest.raises(convert_post.BenchError):
        convert_post.read_waves(path, convert_post.COLUMNS)


def test_script_exits_nonzero_without_waves(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/convert_post.py")], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "code_error_lsb" not in result.stdout


def test_script_prints_figures(tmp_path):
    typical().write(tmp_path / "convert_waves.txt")
    write_table(pins([(0, 1), (-1, 0), (0, 0), (0, -2), (0, 0), (1, 0)]), tmp_path / "convert_trim.txt")
    result = subprocess.run([sys.executable, str(ROOT / "benches/convert_post.py")], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "code_error_lsb = 0" in result.stdout
    assert "first_valid_ns = " in result.stdout
    assert "first_code_error_lsb = 0" in result.stdout
    assert "cal_codes comparator 2 coarse -1 fine +0" in result.stdout


def test_script_without_trim_table_fails(tmp_path):
    typical().write(tmp_path / "convert_waves.txt")
    result = subprocess.run([sys.executable, str(ROOT / "benches/convert_post.py")], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "code_error_lsb" not in result.stdout
