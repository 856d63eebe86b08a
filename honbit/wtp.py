import os
import sys

from honbit.curves import MeasureError, read_columns

# columns of wtp.dat, each an (x, y) pair: WL, then the written cells of word 0
CELLS = ("q0", "q4", "q8", "q12")


def flip_levels(rows, supply):
    """The WL level at which each written cell crossed half the supply towards its new data.

    A cell that never crossed gives None. The first point decides the direction, so the
    cell must start on the side opposite its new data.
    """
    if supply <= 0:
        raise MeasureError(f"supply of {supply} V")
    half = supply / 2
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time does not rise")
    wordline = [row[1] for row in rows]
    levels = []
    for index in range(len(CELLS)):
        node = [row[3 + 2 * index] for row in rows]
        rising = node[0] < half
        level = None
        for point in range(1, len(rows)):
            before, after = node[point - 1], node[point]
            crossed = before < half <= after if rising else before > half >= after
            if crossed:
                fraction = (half - before) / (after - before)
                level = wordline[point - 1] + fraction * (wordline[point] - wordline[point - 1])
                break
        if level is not None:
            settled = node[-1] > half if rising else node[-1] < half
            if not settled:
                raise MeasureError(f"{CELLS[index]} crossed but did not keep its new data")
        levels.append(level)
    return levels


def trip_point(levels, supply):
    """VDD minus the highest WL level at which a written cell flipped, in mV.

    A cell that did not flip with WL at the supply needs WL above VDD and is reported
    as 0, an upper bound.
    """
    if not levels:
        raise MeasureError("no written cells")
    if any(level is None for level in levels):
        return 0.0
    return (supply - max(levels)) * 1e3


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"])
    rows = read_columns(os.path.join(folder, "wtp.dat"), 1 + len(CELLS))
    levels = flip_levels(rows, supply)
    for name, level in zip(CELLS, levels):
        shown = "none" if level is None else f"{level:.4f}"
        print(f"flip level {name} {shown}")
    print(f"wtp_mv = {trip_point(levels, supply):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"wtp: {error}", file=sys.stderr)
        sys.exit(1)
