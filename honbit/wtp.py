import os
import re
import sys

from honbit.curves import MeasureError, text_lines

STEP = re.compile(r"^wtp step (\d+) level ([-+0-9.eE]+) written ([01]) ended ([01])\s*$")


def read_steps(log):
    """The search's steps as (step, level, written, ended), numbered from 1 in order."""
    steps = []
    for line in text_lines(log, "log"):
        match = STEP.match(line.strip())
        if match:
            steps.append((int(match.group(1)), float(match.group(2)), int(match.group(3)), int(match.group(4))))
    if not steps:
        raise MeasureError(f"{log}: no bisection steps")
    numbers = [step for step, _, _, _ in steps]
    if numbers != list(range(1, len(steps) + 1)):
        raise MeasureError(f"{log}: steps out of order {numbers}")
    return steps


def trip_point(steps, supply):
    """VDD minus the lowest WL level that wrote, in mV, and the bracket left by the search.

    A cell that wrote at no level, the supply included, needs WL above VDD and is
    reported as 0, an upper bound.
    """
    if supply <= 0:
        raise MeasureError(f"supply of {supply} V")
    unfinished = [step for step, _, _, ended in steps if not ended]
    if unfinished:
        raise MeasureError(f"access not ended by the check in steps {unfinished}")
    wrote = [level for _, level, written, _ in steps if written]
    held = [level for _, level, written, _ in steps if not written]
    if not wrote:
        if not any(abs(level - supply) < 1e-6 for level in held):
            raise MeasureError(f"no write and no step at the supply {supply} V")
        return 0.0, supply * 1e3
    lowest_write = min(wrote)
    highest_hold = max(held) if held else 0.0
    if highest_hold >= lowest_write:
        raise MeasureError(f"not monotonic: held at {highest_hold} V, wrote at {lowest_write} V")
    return (supply - lowest_write) * 1e3, (lowest_write - highest_hold) * 1e3


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"])
    steps = read_steps(os.path.join(folder, "run.log"))
    wtp, bracket = trip_point(steps, supply)
    print(f"wtp_mv = {wtp:.2f}")
    print(f"wtp_bracket_mv = {bracket:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"wtp: {error}", file=sys.stderr)
        sys.exit(1)
