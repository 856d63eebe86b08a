#!/usr/bin/env python3
"""Draws the datasheet's plots from single signoff sim runs (make plots)."""
import argparse
import csv
import glob
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from honbit.curves import read_columns  # noqa: E402

CONFIG = "signoff/honbit.toml"


def simulate(bench, corner, out, at=()):
    folder = os.path.join(out, bench, corner)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "2", "--out", folder]
    for setting in at:
        command += ["--at", setting]
    # a missed row also ends signoff sim with 1, so each plot checks its own data instead
    result = subprocess.run(command, stdout=subprocess.DEVNULL)
    if result.returncode not in (0, 1):
        raise SystemExit(f"{bench} at {corner}: signoff sim ended with {result.returncode}")
    return folder


def run_folders(folder, bench):
    found = sorted(glob.glob(os.path.join(folder, "spec", bench, "*")))
    found = [path for path in found if os.path.isdir(path)]
    if not found:
        raise SystemExit(f"no run folder of {bench} under {folder}")
    return found


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(4.8, 3.6), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, linewidth=0.4)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def hold(out, doc):
    fig, axes = figure("Hold butterfly, 0.75 V", "Q (V)", "QB (V)")
    for corner in ("tt", "ss_cold", "ff_hot"):
        run = run_folders(simulate("hold", corner, out, ["vdd=0.75"]), "hold")[0]
        forward = read_columns(os.path.join(run, "vtc_qb_of_q.txt"), 2)
        backward = read_columns(os.path.join(run, "vtc_q_of_qb.txt"), 2)
        line, = axes.plot([r[1] for r in forward], [r[3] for r in forward], label=corner)
        axes.plot([r[3] for r in backward], [r[1] for r in backward], color=line.get_color())
    axes.set_aspect("equal")
    axes.legend(fontsize=8)
    save(fig, os.path.join(doc, "honbit_hold_butterfly.png"))


def write_trip(out, doc):
    fig, axes = figure("Write under a WL ramp, word 0, 0.75 V", "WL (V)", "storage node (V)")
    for corner in ("tt", "sf_cold", "ss_cold"):
        run = run_folders(simulate("wtp", corner, out, ["vdd=0.75"]), "wtp")[0]
        rows = read_columns(os.path.join(run, "wtp.dat"), 5)
        line, = axes.plot([r[1] for r in rows], [r[3] for r in rows], label=f"{corner} q0")
        axes.plot([r[1] for r in rows], [r[5] for r in rows], color=line.get_color(), linestyle="--")
    axes.legend(fontsize=8)
    save(fig, os.path.join(doc, "honbit_wtp_ramp.png"))


def read_wave(out, doc):
    run = run_folders(simulate("read", "ss_cold", out), "read")[0]
    rows = read_columns(os.path.join(run, "read_wave.txt"), 5)
    half = max(r[1] for r in rows) / 2

    # the read of 0 follows the sixth rising clock edge of the bench
    edges = [rows[i][0] for i in range(1, len(rows)) if rows[i - 1][1] < half <= rows[i][1]]
    if len(edges) < 6:
        raise SystemExit(f"read: {len(edges)} clock edges")
    start = edges[5]
    window = [r for r in rows if start - 1e-9 <= r[0] <= start + 20e-9]
    fig, axes = figure("Read of 0, column 15, ss_cold, 0.75 V, -20 C", "time after the clock edge (ns)", "V")
    for index, name in enumerate(("clk", "bl15", "vref", "saen", "dout3")):
        axes.plot([(r[0] - start) * 1e9 for r in window], [r[1 + 2 * index] for r in window], label=name)
    axes.legend(fontsize=8)
    save(fig, os.path.join(doc, "honbit_read_ss_cold.png"))


def leakage(out, doc):
    temperatures = (-20, 25, 55, 85)
    folder = simulate("standby", "ff_hot", out, ["vdd=0.75", "temp=" + ",".join(str(t) for t in temperatures)])
    values = {}
    with open(os.path.join(folder, "spec", "values.csv")) as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "standby_leakage":
                continue
            for part in row["where"].split():
                if part.startswith("temp="):
                    values[float(part[5:])] = float(row["value"])
    if len(values) != len(temperatures):
        raise SystemExit(f"standby gave {len(values)} of {len(temperatures)} temperatures")
    fig, axes = figure("Standby leakage, ff, 0.75 V", "temperature (C)", "leakage (nA)")
    axes.semilogy(sorted(values), [values[t] for t in sorted(values)], marker="o")
    axes.axhline(512, color="grey", linestyle=":", label="limit 512 nA")
    axes.legend(fontsize=8)
    save(fig, os.path.join(doc, "honbit_leakage_temp.png"))


PLOTS = {"hold": hold, "wtp": write_trip, "read": read_wave, "leakage": leakage}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)}; all when none is given")
    parser.add_argument("--out", default="build/plots")
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {unknown[0]}")
    for name in arguments.plots or PLOTS:
        PLOTS[name](arguments.out, arguments.doc)


if __name__ == "__main__":
    main()
