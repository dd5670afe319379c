import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from cpu_log import run_name, stat_seconds, totals

STAT = "4242 (ngspice) R 4200 4242 4200 0 -1 4194304 120 0 0 0 {utime} {stime} 0 0 20 0 1 0 88 1 1 0"


def test_user_plus_system_ticks():
    assert stat_seconds(STAT.format(utime=3000, stime=100), 100) == pytest.approx(31.0)
    assert stat_seconds(STAT.format(utime=100, stime=3000), 100) == pytest.approx(31.0)
    assert stat_seconds(STAT.format(utime=3000, stime=100), 250) == pytest.approx(12.4)


def test_command_name_with_spaces_and_parentheses():
    line = STAT.format(utime=500, stime=0).replace("(ngspice)", "(ng spice (x))")
    assert stat_seconds(line, 100) == pytest.approx(5.0)


def test_garbled_stat_fails():
    with pytest.raises(ValueError):
        stat_seconds("4242 (ngspice) R 1 2", 100)
    with pytest.raises(ValueError):
        stat_seconds("no parenthesis here", 100)


def test_run_names():
    cmdline = "ngspice -b /ci/build/signoff/caitrimsar/spec/convert/tt_fclk_40000000/run.sp"
    assert run_name(cmdline, "/ci") == "caitrimsar/convert/tt_fclk_40000000"
    assert run_name(cmdline, "/other") is None
    assert run_name("python3 /ci/build/signoff/caitrimsar/spec/convert/tt/run.sp", "/ci") is None
    assert run_name("ngspice -b deck.sp", "/ci") is None


def test_repeated_runs_add_up():
    seen = {("bank/delay/tt", "10"): 30.0, ("bank/delay/tt", "77"): 12.0, ("bank/delay/ss", "11"): 5.0}
    assert totals(seen) == {"bank/delay/tt": 42.0, "bank/delay/ss": 5.0}
