import os
import re
import sys

from honbit.curves import MeasureError, text_lines

LINE = re.compile(r"^halfsel (supply|window|written) ([-+0-9.eE]+)\s*$")
WRITTEN_CELLS = 8


def read_traces(path, start=0.0):
    """Columns of an ngspice wrdata file, (time, value) per trace; the value traces from start on."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    traces = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) % 2:
                raise MeasureError(f"{path}:{number}: odd number of fields")
            try:
                time = float(fields[0])
                values = [float(field) for field in fields[1::2]]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if time < start:
                continue
            if traces is None:
                traces = [[] for _ in values]
            if len(values) != len(traces):
                raise MeasureError(f"{path}:{number}: {len(values)} traces, expected {len(traces)}")
            for trace, value in zip(traces, values):
                trace.append(value)
    if not traces or len(traces[0]) < 2:
        raise MeasureError(f"{path}: no data")
    return traces


def disturb_percent(traces, supply):
    """Largest move of any trace away from its starting value, in percent of the supply."""
    if supply <= 0:
        raise MeasureError(f"supply of {supply} V")
    worst = 0.0
    for trace in traces:
        start = trace[0]
        worst = max(worst, max(abs(value - start) for value in trace))
    return worst / supply * 100


def read_settings(log):
    """The supply, the start of the window and the count of written cells, as the bench printed them."""
    settings = {}
    for line in text_lines(log, "log"):
        match = LINE.match(line.strip())
        if match:
            settings[match.group(1)] = float(match.group(2))
    for name in ("supply", "window", "written"):
        if name not in settings:
            raise MeasureError(f"{log}: no {name} line")
    return settings


def check_written(count):
    """Both writes must have taken place, or the half-selected cells never saw their worst history."""
    if count != WRITTEN_CELLS:
        raise MeasureError(f"{count:g} of {WRITTEN_CELLS} written cells hold their new data")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    settings = read_settings(os.path.join(folder, "run.log"))
    check_written(settings["written"])
    traces = read_traces(os.path.join(folder, "halfsel.txt"), settings["window"])
    print(f"disturb_pct = {disturb_percent(traces, settings['supply']):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"halfsel: {error}", file=sys.stderr)
        sys.exit(1)
