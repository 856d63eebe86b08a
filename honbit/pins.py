import os
import re
import sys

from honbit.curves import MeasureError, text_lines

PINS = ("en", "we", "addr0", "din0")
STEP = re.compile(r"^pins pin (\d+) step (\d+) edge ([-+0-9.eE]+) taken ([01])\s*$")
PERIOD = re.compile(r"^pins period ([-+0-9.eE]+)\s*$")


def read_log(log):
    """The searches as {search: [(edge, taken), ...]} and the clock period in seconds."""
    searches = {}
    period = None
    for line in text_lines(log, "log"):
        line = line.strip()
        match = STEP.match(line)
        if match:
            searches.setdefault(int(match.group(1)), []).append((float(match.group(3)), int(match.group(4))))
            continue
        match = PERIOD.match(line)
        if match:
            period = float(match.group(1))
    if period is None or period <= 0:
        raise MeasureError(f"{log}: no clock period")
    if sorted(searches) != list(range(2 * len(PINS))):
        raise MeasureError(f"{log}: searches {sorted(searches)}")
    return searches, period


def boundary(steps, rising):
    """The edge, in periods from the clock edge, that is still taken on the safe side.

    A rising edge (setup) is taken when early enough, so the latest taken edge counts; a
    falling edge (hold) is taken when late enough, so the earliest taken edge counts.
    """
    taken = [edge for edge, seen in steps if seen]
    missed = [edge for edge, seen in steps if not seen]
    if not taken:
        raise MeasureError("no edge of the search was taken")
    if not missed:
        raise MeasureError("every edge of the search was taken")
    if rising:
        if max(taken) >= min(missed):
            raise MeasureError("setup search not monotonic")
        return max(taken)
    if min(taken) <= max(missed):
        raise MeasureError("hold search not monotonic")
    return min(taken)


def pin_times(searches, period):
    """Setup and hold of each pin in ps; a negative figure means the edge may come after the clock."""
    times = {}
    for index, pin in enumerate(PINS):
        times[f"{pin}_setup_ps"] = -boundary(searches[2 * index], True) * period * 1e12
        times[f"{pin}_hold_ps"] = boundary(searches[2 * index + 1], False) * period * 1e12
    return times


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    searches, period = read_log(os.path.join(folder, "run.log"))
    for name, value in pin_times(searches, period).items():
        print(f"{name} = {value:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"pins: {error}", file=sys.stderr)
        sys.exit(1)
