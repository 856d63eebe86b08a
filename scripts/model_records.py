"""Records of the real-number model: March C- over all 64 words at every corner at 0.75 V and
at ff_hot's own 1.32 V, and read access and energy over supply (typical, 25 C) and
temperature (typical, 1.2 V). Every point takes its parameters from the model bench's own
block runs, which also give the transistor read access of that point."""

import argparse
import glob
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from honbit.curves import MeasureError  # noqa: E402
from honbit.model import read_figures  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
SUPPLIES = [0.75, 0.9, 1.05, 1.2, 1.32]
TEMPERATURES = [-20, 25, 85]
SOURCES = ["benches/model_march.sv", "model/honbit_macro.sv", "rtl/honbit_seq.sv"]


def simulate(out, name, corner, at, cores):
    """One signoff sim of the model bench; its folders hold each point's parameters."""
    folder = os.path.join(out, name)
    command = ["signoff", "sim", "signoff/honbit.toml", "model", "--corner", corner,
               "-j", str(cores), "--out", folder] + (["--at", at] if at else [])
    with open(folder + ".log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, check=False)
    return folder


def points(folder):
    """Each run folder of the model bench with its parameters and printed figures."""
    found = []
    for params in sorted(glob.glob(os.path.join(folder, "spec", "model", "*", "model_params.txt"))):
        run = os.path.dirname(params)
        values = {}
        for line in open(params):
            name, value = line.split()
            values[name] = float(value)
        figures = read_figures(open(os.path.join(run, "command.log")).read())
        found.append((os.path.basename(run), params, values, figures))
    if not found:
        raise MeasureError(f"{folder}: no model run gave parameters")
    return found


def march(binary, params, vdd, temp):
    run = subprocess.run(["vvp", "-n", binary, f"+params={params}", f"+vdd={vdd}", f"+temp={temp}"],
                         capture_output=True, text=True)
    figures = read_figures(run.stdout)
    if run.returncode != 0 or "march_errors" not in figures:
        raise MeasureError(f"march with {params} failed: {run.stdout[-300:]}{run.stderr[-300:]}")
    return figures


def row(name, values, figures, result):
    transistor = figures.get("transistor_read_ns")
    error = figures.get("read_error_pct")
    return (f"{name:<22} {values['vdd_v']:5.2f} {values['temp_c']:5.0f} {result['march_reads']:6.0f} "
            f"{result['march_errors']:6.0f} {result['model_read_ns']:8.3f} "
            f"{transistor if transistor is not None else float('nan'):8.3f} "
            f"{error if error is not None else float('nan'):6.2f} {result['model_read_energy_pj']:7.3f} "
            f"{result['model_write_energy_pj']:7.3f} {result['model_standby_na']:9.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model_records"))
    parser.add_argument("--record", default=os.path.join(ROOT, "doc", "model_records.txt"))
    parser.add_argument("--params", default=os.path.join(ROOT, "tests", "cases", "model_tt.params"))
    parser.add_argument("-j", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--reuse", action="store_true", help="judge the runs already in --out")
    arguments = parser.parse_args()

    runs = []
    if not arguments.reuse:
        shutil.rmtree(arguments.out, ignore_errors=True)
        os.makedirs(arguments.out)
        runs.append(simulate(arguments.out, "corners", ",".join(CORNERS), "vdd=0.75", arguments.j))
        runs.append(simulate(arguments.out, "supply", "tt", "vdd=" + ",".join(
            str(vdd) for vdd in SUPPLIES if vdd != 0.75), arguments.j))
        runs.append(simulate(arguments.out, "temperature", "tt", "temp=" + ",".join(
            str(temp) for temp in TEMPERATURES if temp != 25), arguments.j))
        # the one corner whose own supply is not among the points above
        runs.append(simulate(arguments.out, "ff_hot", "ff_hot", None, arguments.j))
    else:
        runs = sorted(path for path in glob.glob(os.path.join(arguments.out, "*")) if os.path.isdir(path))

    binary = os.path.join(arguments.out, "model_march.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "honbit_model_march", "-o", binary]
                   + [os.path.join(ROOT, source) for source in SOURCES], check=True)

    lines = []
    failed = []
    typical = None
    for folder in runs:
        try:
            found = points(folder)
        except MeasureError as error:
            failed.append(str(error))
            continue
        for name, params, values, figures in found:
            result = march(binary, params, values["vdd_v"], values["temp_c"])
            lines.append((name, row(name, values, figures, result)))
            if name.startswith("tt") and abs(values["vdd_v"] - 1.2) < 1e-6 and values["temp_c"] == 25:
                typical = params

    header = (f"{'point':<22} {'vdd':>5} {'temp':>5} {'reads':>6} {'errors':>6} {'read_ns':>8} "
              f"{'trans_ns':>8} {'err_%':>6} {'read_pj':>7} {'write_pj':>7} {'standby_na':>9}")
    with open(arguments.record, "w") as handle:
        handle.write(f"# {' '.join(sys.argv)}\n{header}\n")
        for _, line in sorted(lines):
            handle.write(line + "\n")
        for message in failed:
            handle.write(f"# no value: {message}\n")
    print(open(arguments.record).read(), end="")
    if typical:
        shutil.copyfile(typical, arguments.params)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
