"""Draw doc/model_records.png from the records of make model-records."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def load(path):
    rows = []
    columns = None
    for line in open(path):
        if line.startswith("#"):
            continue
        fields = line.split()
        if columns is None:
            columns = fields
            continue
        rows.append(dict(zip(columns, [fields[0]] + [float(field) for field in fields[1:]])))
    if not rows:
        raise SystemExit(f"{path}: no records")
    return rows


def main(record, image):
    rows = load(record)
    supply = sorted((row for row in rows if row["point"].startswith("tt") and row["temp"] == 25),
                    key=lambda row: row["vdd"])
    heat = sorted((row for row in rows if row["point"].startswith("tt") and row["vdd"] == 1.2),
                  key=lambda row: row["temp"])
    figure, axes = plt.subplots(1, 3, figsize=(9, 2.8), dpi=100)
    for axis, points, key, label in ((axes[0], supply, "vdd", "supply (V), tt, 25 C"),
                                     (axes[1], heat, "temp", "temperature (C), tt, 1.2 V")):
        axis.plot([row[key] for row in points], [row["read_ns"] for row in points], "o-", label="model")
        axis.plot([row[key] for row in points], [row["trans_ns"] for row in points], "x--", label="transistors")
        axis.set_xlabel(label)
        axis.set_ylabel("read access (ns)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    axes[2].plot([row["vdd"] for row in supply], [row["read_pj"] for row in supply], "o-", label="read")
    axes[2].plot([row["vdd"] for row in supply], [row["write_pj"] for row in supply], "s-", label="write")
    axes[2].set_xlabel("supply (V), tt, 25 C")
    axes[2].set_ylabel("energy per access (pJ)")
    axes[2].grid(True, alpha=0.3)
    axes[2].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    main(*sys.argv[1:3])
