"""Main job: trim at tt, then print every state and draw the polar plot."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from ammvec import procedure


def polar_plot(states_csv, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = list(csv.DictReader(open(states_csv)))
    figure = plt.figure(figsize=(4.2, 4.2), dpi=100)
    axes = figure.add_subplot(projection="polar")
    for frequency in ("2.3", "2.4", "2.5"):
        angles = [np.radians(float(row["target_deg"]) + float(row[f"phase_error_{frequency}ghz_deg"])) for row in rows]
        gains = [float(row[f"gain_{frequency}ghz_db"]) for row in rows]
        magnitudes = 10 ** (np.array(gains) / 20)
        axes.plot(angles + angles[:1], np.append(magnitudes, magnitudes[0]), marker=".", linewidth=0.8,
                  label=f"{frequency} GHz")
    axes.set_title("Sdd21 of the 32 states after trim, tt", fontsize=9)
    axes.legend(fontsize=7, loc="lower left", bbox_to_anchor=(-0.12, -0.12))
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/main")
    parser.add_argument("--plot", default="build/main/polar_tt.png")
    args = parser.parse_args(argv)
    folder = Path(args.out).resolve()
    if procedure.main(["--out", str(folder)]):
        return 1

    print()
    print(f"{'code':>4} {'target':>7} " + " ".join(f"{f:>13}" for f in ("2.3 GHz", "2.4 GHz", "2.5 GHz")))
    print(f"{'':>4} {'deg':>7} " + " ".join(f"{'err deg  dB':>13}" for _ in range(3)))
    for row in csv.DictReader(open(folder / "states.csv")):
        cells = [f"{float(row[f'phase_error_{f}ghz_deg']):+6.2f} {float(row[f'gain_{f}ghz_db']):+5.2f}"
                 for f in ("2.3", "2.4", "2.5")]
        print(f"{row['code']:>4} {float(row['target_deg']):7.2f} " + " ".join(f"{cell:>13}" for cell in cells))
    polar_plot(folder / "states.csv", args.plot)
    print(f"\npolar plot written to {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
