import argparse
import os
import re
import sys

from honbit.curves import MeasureError, text_lines

MEASURE = re.compile(r"^\.meas\s+tran\s+(\w+)\s", re.IGNORECASE)
RESULT = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
READ = re.compile(r"^rd(\d+)_b(\d)_e([01])$")
# a cell checked after more than one access carries the access, as in q14_15_e0_a2
CELL = re.compile(r"^q(\d+)_(\d+)_e([01])(?:_a\d+)?$")
ENERGY = re.compile(r"^e([wr])(\d+)$")
BITLINE = re.compile(r"^bl_(\d+)_e([01])$")

# a level inside this band of the supply is neither 0 nor 1
LOW_BAND = 0.3
HIGH_BAND = 0.7


def deck_measures(deck):
    names = []
    for line in text_lines(deck, "deck"):
        match = MEASURE.match(line)
        if match:
            names.append(match.group(1).lower())
    if not names:
        raise MeasureError(f"{deck}: no measures")
    return names


def log_results(log):
    results = {}
    for line in text_lines(log, "log"):
        match = RESULT.match(line.strip())
        if match:
            results[match.group(1).lower()] = float(match.group(2))
    return results


def level(value, supply):
    if value >= HIGH_BAND * supply:
        return 1
    if value <= LOW_BAND * supply:
        return 0
    return None


def family(name):
    """The figure that a measure belongs to: ew00 to ew, bl_2_e0 to bl, no_row_row to no."""
    spent = ENERGY.match(name)
    return "e" + spent.group(1) if spent else name.split("_")[0]


def judge(names, results):
    """Figures of a pattern bench, each from the measures of its own prefix.

    Wrong read bits and wrong cells add up to errors; energy is averaged over reads and
    over writes; the worst of the access times, bitline swings past vref, sense margins
    and separations is kept; leakage currents of the supplies add up.
    """
    # read data, cell contents and the supply decide errors alone; a figure whose
    # own measures failed is left out rather than voiding the others
    needed = [name for name in names if READ.match(name) or CELL.match(name) or name == "supply"]
    missing = [name for name in needed if name not in results]
    if missing:
        raise MeasureError(f"{len(missing)} measures missing, first {missing[0]}")
    supply = results["supply"]
    if supply <= 0:
        raise MeasureError(f"supply of {supply} V")

    read_errors = 0
    cell_errors = 0
    energy = {"w": [], "r": []}
    separations = []
    access_times = []
    swings = []
    margins = []
    leakage = {}
    vref_moves = []
    overshoots = []
    incomplete = set()
    for name in names:
        if name not in results:
            incomplete.add(family(name))
            continue
        value = results[name]
        read = READ.match(name)
        cell = CELL.match(name)
        spent = ENERGY.match(name)
        if read:
            read_errors += level(value, supply) != int(read.group(3))
        elif cell:
            cell_errors += level(value, supply) != int(cell.group(3))
        elif spent:
            energy[spent.group(1)].append(-value * supply)
        elif name.startswith("no_"):
            separations.append(value)
        elif name.startswith("access_"):
            access_times.append(value)
        elif BITLINE.match(name):
            # the bitline against vref when the sense amplifiers fire, on the side of the data
            index, bit = BITLINE.match(name).groups()
            if f"vref_{index}" not in names:
                raise MeasureError(f"{name} has no vref_{index}")
            reference = results.get(f"vref_{index}")
            if reference is not None:
                    swings.append(value - reference if bit == "1" else reference - value)
        elif name.startswith("vrefidle_"):
            decision = results.get("vref_" + name[len("vrefidle_"):])
            if decision is not None:
                vref_moves.append(abs(decision - value))
        elif name.startswith("blpeak_"):
            overshoots.append(value - supply)
        elif name.startswith("margin_"):
            margins.append(value)
        elif name.startswith("leak_"):
            leakage[name[len("leak_"):]] = -value

    figures = {
        "errors": read_errors + cell_errors,
        "read_errors": read_errors,
        "cell_errors": cell_errors,
    }
    # a figure with a failed measure among its own is not printed
    def complete(prefix):
        return prefix not in incomplete

    if energy["r"] and complete("er"):
        figures["read_energy_pj"] = sum(energy["r"]) / len(energy["r"]) * 1e12
    if energy["w"] and complete("ew"):
        figures["write_energy_pj"] = sum(energy["w"]) / len(energy["w"]) * 1e12
    if separations and complete("no"):
        figures["nonoverlap_ps"] = min(separations) * 1e12
    if access_times and complete("access"):
        figures["read_ns"] = max(access_times) * 1e9
    if swings and complete("bl") and complete("vref"):
        figures["swing_mv"] = min(swings) * 1e3
    if vref_moves and complete("vrefidle") and complete("vref"):
        figures["vref_move_mv"] = max(vref_moves) * 1e3
    if overshoots and complete("blpeak"):
        figures["bl_over_mv"] = max(overshoots) * 1e3
    if margins and complete("margin"):
        figures["sense_margin_ps"] = min(margins) * 1e12
    if leakage and complete("leak"):
        for supply_name, current in sorted(leakage.items()):
            figures[f"leak_{supply_name}_na"] = current * 1e9
        figures["leak_na"] = sum(leakage.values()) * 1e9
    return figures


def report(names, results):
    """What each read returned, bit 3 first, against what it should have."""
    supply = results["supply"]
    reads = {}
    for name in names:
        match = READ.match(name)
        if match and name in results:
            index, bit, expected = int(match.group(1)), int(match.group(2)), match.group(3)
            got = level(results[name], supply)
            reads.setdefault(index, {})[bit] = ("x" if got is None else str(got), expected)
    for index in sorted(reads):
        bits = reads[index]
        got = "".join(bits[b][0] for b in sorted(bits, reverse=True))
        want = "".join(bits[b][1] for b in sorted(bits, reverse=True))
        print(f"access {index:2d}: read {got}, expected {want}{'' if got == want else '  WRONG'}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--report", action="store_true", help="print what each read returned")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding run.sp (includes inlined) and run.log")
    arguments = parser.parse_args(argv)
    names = deck_measures(os.path.join(arguments.folder, "run.sp"))
    results = log_results(os.path.join(arguments.folder, "run.log"))
    if arguments.report:
        report(names, results)
    for name, value in judge(names, results).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"march: {error}", file=sys.stderr)
        sys.exit(1)
