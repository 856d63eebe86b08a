#!/usr/bin/env python3
"""Sums the analysis time that ngspice reports in every run folder of a signoff run, by bench."""
import argparse
import glob
import os
import re
import sys

TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


def run_seconds(folder):
    """Analysis seconds of every ngspice log in one run folder; None where none reported."""
    total = 0.0
    found = False
    for log in sorted(glob.glob(os.path.join(folder, "*.log"))):
        with open(log, errors="replace") as handle:
            for line in handle:
                match = TIME.match(line.strip())
                if match:
                    total += float(match.group(1))
                    found = True
    return total if found else None


def bench_table(spec):
    """{bench: [seconds of each run]} and {bench: runs without a reported time}."""
    times, missing = {}, {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for run in sorted(os.listdir(path)):
            folder = os.path.join(path, run)
            if not os.path.isdir(folder):
                continue
            seconds = run_seconds(folder)
            if seconds is None:
                missing[bench] = missing.get(bench, 0) + 1
            else:
                times.setdefault(bench, []).append(seconds)
    if not times and not missing:
        raise SystemExit(f"no run folders under {spec}")
    return times, missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a signoff run, e.g. build/signoff/honbit/spec")
    arguments = parser.parse_args()
    times, missing = bench_table(arguments.spec)
    total = 0.0
    for bench in sorted(set(times) | set(missing)):
        values = times.get(bench, [])
        minutes = sum(values) / 60
        total += minutes
        spread = f"{min(values):.0f} to {max(values):.0f}, mean {sum(values) / len(values):.0f}" if values else "-"
        note = f", {missing[bench]} without a time" if bench in missing else ""
        print(f"{bench}: {len(values)} runs{note}; seconds {spread}; {minutes:.1f} minutes")
    print(f"all: {total:.1f} minutes")


if __name__ == "__main__":
    sys.exit(main())
