import os
import re
import sys

from honbit.curves import MeasureError, text_lines

STEP = re.compile(r"^wtp step (\d+) level ([-+0-9.eE]+) written ([01])\s*$")


def read_steps(log):
    steps = []
    for line in text_lines(log, "log"):
        match = STEP.match(line.strip())
        if match:
            steps.append((int(match.group(1)), float(match.group(2)), int(match.group(3))))
    if not steps:
        raise MeasureError(f"{log}: no bisection steps")
    numbers = [step for step, _, _ in steps]
    if numbers != list(range(len(steps))):
        raise MeasureError(f"{log}: steps out of order {numbers}")
    return steps


def trip_point(steps, supply):
    """VDD minus the lowest WL level that wrote, in mV, and the bracket left by the search.

    The first step writes at the full supply; when even that fails the cell needs WL
    above VDD and the figure is reported as 0, an upper bound.
    """
    if supply <= 0:
        raise MeasureError(f"supply of {supply} V")
    first_level, first_written = steps[0][1], steps[0][2]
    if abs(first_level - supply) > 1e-6:
        raise MeasureError(f"first step at {first_level} V, not at the supply {supply} V")
    if not first_written:
        return 0.0, supply * 1e3
    wrote = [level for _, level, written in steps if written]
    held = [level for _, level, written in steps if not written]
    lowest_write = min(wrote)
    highest_hold = max(held) if held else 0.0
    if highest_hold >= lowest_write:
        raise MeasureError(f"not monotonic: held at {highest_hold} V, wrote at {lowest_write} V")
    return (supply - lowest_write) * 1e3, (lowest_write - highest_hold) * 1e3


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    steps = read_steps(os.path.join(folder, "run.log"))
    if supply is None:
        supply = steps[0][1]
    wtp, bracket = trip_point(steps, supply)
    print(f"wtp_mv = {wtp:.2f}")
    print(f"wtp_bracket_mv = {bracket:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"wtp: {error}", file=sys.stderr)
        sys.exit(1)
