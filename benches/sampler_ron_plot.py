"""Generates doc/plots/sampler_ron.png from the data that benches/sampler_ron.sp writes."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LABELS = {
    "r_top": "top-plate switch (W 4)",
    "r_in16": "input gate, 16 units",
    "r_in1": "input gate, 1 unit",
    "r_refp16": "vrefp switch, 16 units",
    "r_refn16": "vrefn switch, 16 units",
    "r_park16": "park switch, 16 units",
}


def read(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(x) for x in line.split()] for line in handle if line.strip()]
    if not rows or len(names) < 2:
        raise SystemExit(f"{path}: no data")
    columns = list(zip(*rows))
    return names[0], columns[0], dict(zip(names[1:], columns[1:]))


def main():
    data_path = sys.argv[1] if len(sys.argv) > 1 else "build/sampler_ron/sampler_ron.dat"
    png_path = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/sampler_ron.png"
    _, level, curves = read(data_path)
    missing = [name for name in LABELS if name not in curves]
    if missing:
        raise SystemExit(f"{data_path}: missing {', '.join(missing)}")

    fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, label in LABELS.items():
        axis.semilogy(level, [r / 1e3 for r in curves[name]], label=label)
    axis.axvspan(0.05, 0.55, color="0.92", zorder=0)
    axis.set_xlabel("switch level (V)")
    axis.set_ylabel("on-resistance (kohm)")
    axis.set_title("Switch on-resistance at ss, 1.62 V, -40 C (sampler_ron.sp)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(png_path)


if __name__ == "__main__":
    main()
