#!/usr/bin/env python3
"""CPU time of every ngspice run while a sign-off runs, sampled from /proc."""

import argparse
import os
import re
import signal
import sys
import time

RUN_PATH = re.compile(r"build/signoff/([^/]+)/spec/([^/]+)/([^/]+)/run\.sp")


def stat_seconds(stat_text, ticks_per_second):
    """User plus system time of one process from its /proc stat line."""
    # The command name may hold spaces, so fields are counted from its closing parenthesis.
    fields = stat_text[stat_text.rindex(")") + 2:].split()
    if len(fields) < 13:
        raise ValueError("short stat line")
    return (int(fields[11]) + int(fields[12])) / ticks_per_second


def run_name(cmdline, root):
    """CONFIG/BENCH/RUN for an ngspice command line of a sign-off run under root, or None."""
    if "ngspice" not in cmdline or f"{root}/build/signoff/" not in cmdline:
        return None
    found = RUN_PATH.search(cmdline)
    return "/".join(found.groups()) if found else None


def sample(seen, ticks_per_second, root):
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/cmdline", "rb") as handle:
                cmdline = handle.read().replace(b"\0", b" ").decode(errors="replace")
            name = run_name(cmdline, root)
            if name is None:
                continue
            with open(f"/proc/{entry}/stat") as handle:
                seconds = stat_seconds(handle.read(), ticks_per_second)
        except (FileNotFoundError, ProcessLookupError):
            continue
        seen[(name, entry)] = seconds


def totals(seen):
    """Seconds a run, a run's repeats (faults rerun rows) added up."""
    runs = {}
    for (name, _pid), seconds in seen.items():
        runs[name] = runs.get(name, 0.0) + seconds
    return runs


def write(path, runs):
    with open(path, "w") as handle:
        handle.write("run,cpu_minutes\n")
        for name in sorted(runs):
            handle.write(f"{name},{runs[name] / 60:.2f}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("--every", type=float, default=2.0)
    args = parser.parse_args()
    ticks = os.sysconf("SC_CLK_TCK")
    # Other trees on the machine may simulate too, so only runs under this one count.
    root = os.getcwd()
    seen = {}
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    while not stopping:
        sample(seen, ticks, root)
        time.sleep(args.every)
    sample(seen, ticks, root)
    runs = totals(seen)
    write(args.out, runs)
    print(f"{len(runs)} runs, {sum(runs.values()) / 60:.1f} CPU minutes", file=sys.stderr)


if __name__ == "__main__":
    main()
