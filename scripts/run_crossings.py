#!/usr/bin/env python3
"""Runs each block's shortest bench once at the crossings of the specification's ranges
and writes doc/crossings.rst with every result, failures too."""
import argparse
import concurrent.futures
import os
import subprocess
import time

CONFIG = "crossings/honbit_crossings.toml"

CORNERS = {
    "ss_hot": "ss, 0.75 V, 85 C, R and C wcs",
    "ff_cold": "ff, 1.32 V, -20 C, R and C bcs",
    "ff_hot_low": "ff, 0.75 V, 85 C, R and C bcs",
    "sf_hot": "sf, 0.75 V, 85 C",
    "fs_cold": "fs, 0.75 V, -20 C",
    "tt_rc_bcs": "tt, 0.75 V, 25 C, R and C bcs",
    "tt_rc_wcs": "tt, 0.75 V, 25 C, R and C wcs",
}

# the bit cell, the write path, the read path, and the macro with its sequencer
BENCHES = ["hold", "wtp", "read", "access"]


def run(bench, corner, out):
    folder = os.path.join(out, bench, corner)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", folder]
    started = time.time()
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    return bench, corner, result.returncode, time.time() - started, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", default="doc/crossings.rst")
    arguments = parser.parse_args()

    jobs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, arguments.out), jobs))

    text = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench was run once, without mismatch, at the crossings of the",
        "supply and temperature ranges that the signed-off corners leave out, by",
        "``make crossings`` (``scripts/run_crossings.py`` with ``crossings/honbit_crossings.toml``).",
        "The lines are what ``signoff sim`` printed, failures included; the figures are on the",
        "schematic unless the line says otherwise.",
        "",
    ]
    for bench in BENCHES:
        title = f"``{bench}``"
        text += [title, "-" * len(title), ""]
        for name, corner, code, seconds, lines in results:
            if name != bench:
                continue
            state = "ran" if code == 0 else f"exit {code}"
            text.append(f"{corner} ({CORNERS[corner]}), {state}, {seconds:.0f} s of wall time::")
            text.append("")
            text += [f"    {line}" for line in lines] or ["    (nothing printed)"]
            text.append("")
    with open(arguments.report, "w") as handle:
        handle.write("\n".join(text))
    failed = [f"{bench} at {corner}" for bench, corner, code, _, _ in results if code]
    print(f"{len(results)} runs, {len(failed)} failed" + (": " + ", ".join(failed) if failed else ""))


if __name__ == "__main__":
    main()
