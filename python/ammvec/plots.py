"""Datasheet plots from the runs that make datasheet-plots makes, and from the model's record."""

import argparse
import csv
import math
import sys
import textwrap
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

from ammvec.table import STATES

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "ammvec.limits.toml"
PROJECT_ROWS = ROOT / "signoff" / "ammvec.toml"
BAND_GHZ = ("2.3", "2.4", "2.5")
RECORD_COLUMNS = ("corner", "frequency_hz", "phase_rms_deg")
RUN_KEYS = ("target", "command", "commit", "changes", "corner", "circuit")
SIZE_IN = (5.6, 3.4)
DPI = 100
COLOURS = 128


class PlotError(ValueError):
    """A run or a record that cannot be plotted."""


# Runs and records

def read_run(folder):
    """The record that make writes beside each run: which command, commit, corner and circuit."""
    path = Path(folder) / "run.txt"
    if not path.exists():
        raise PlotError(f"{path} is missing: the run was not made by make datasheet-plots")
    run = {}
    for line in path.read_text().splitlines():
        key, equals, value = line.partition("=")
        if equals:
            run[key.strip()] = value.strip()
    missing = [key for key in RUN_KEYS if not run.get(key)]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return run


def run_label(run):
    commit = run["commit"] if run["changes"] == "none" else f"{run['commit']} with local changes"
    corner = "" if run["corner"] == "none" else f", {run['corner']}"
    return f"{run['circuit']}{corner}, {run['command']} in {run['target']}, commit {commit}"


def number(text, what, path):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{path}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {what} {text!r} is not finite")
    return value


def read_rows(path, columns):
    path = Path(path)
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def read_states(path):
    """Per code, the phase error and gain at each band frequency from the main job's states.csv."""
    columns = ["code"] + [f"{kind}_{f}ghz_{unit}" for f in BAND_GHZ
                          for kind, unit in (("phase_error", "deg"), ("gain", "db"))]
    states = {}
    for row in read_rows(path, columns):
        code = int(number(row["code"], "code", path))
        states[code] = {f: (number(row[f"phase_error_{f}ghz_deg"], "phase error", path),
                            number(row[f"gain_{f}ghz_db"], "gain", path)) for f in BAND_GHZ}
    if sorted(states) != list(range(STATES)):
        raise PlotError(f"{path}: codes {sorted(states)} are not 0 to {STATES - 1}")
    return states


def read_curves(path, key, x, y):
    """{key: (x values, y values)} sorted by x, with no point given twice."""
    curves = defaultdict(dict)
    for row in read_rows(path, (key, x, y)):
        name = row[key].strip()
        if not name:
            raise PlotError(f"{path}: a row has no {key}")
        where = number(row[x], x, path)
        if where in curves[name]:
            raise PlotError(f"{path}: {key} {name} has two rows at {x} {where:g}")
        curves[name][where] = number(row[y], y, path)
    return {name: tuple(zip(*sorted(points.items()))) for name, points in curves.items()}


def read_model_record(path, column="phase_rms_deg"):
    """{corner: (frequency_hz, rms phase error)} from the model's record or the transistors' points."""
    curves = read_curves(path, "corner", "frequency_hz", column)
    for corner, (frequency, rms) in curves.items():
        if min(frequency) <= 0 or min(rms) < 0:
            raise PlotError(f"{path}: corner {corner} has a frequency or an rms error below zero")
    return curves


def limit(row):
    """(bound, value) of a row of the locked limits or of the project's own, 'min' or 'max'."""
    for path in (LIMITS, PROJECT_ROWS):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if spec["name"] == row:
                bound = "min" if "min" in spec else "max"
                return bound, spec[bound]
    raise PlotError(f"neither {LIMITS} nor {PROJECT_ROWS} has a row {row}")


# Drawing

def figure(rows=1):
    height = SIZE_IN[1] * (1.45 if rows > 1 else 1)
    return plt.subplots(rows, 1, figsize=(SIZE_IN[0], height), dpi=DPI, sharex=True, squeeze=False)


def limit_line(axes, row):
    bound, value = limit(row)
    axes.axhline(value, color="0.3", linestyle="--", linewidth=0.9,
                 label=f"limit, at {'least' if bound == 'min' else 'most'} {value:g}")


def save(fig, path, label):
    fig.text(0.01, 0.005, label, fontsize=6, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    shrink(path)


def shrink(path):
    # A palette keeps each plot near 20 kB, against 80 kB or more in full colour.
    with Image.open(path) as picture:
        small = picture.convert("RGB").quantize(colors=COLOURS, method=Image.Quantize.FASTOCTREE)
    small.save(path, optimize=True)


def gain_against_code(states_csv, label, path):
    states = read_states(states_csv)
    codes = sorted(states)
    fig, axes = figure(rows=2)
    gain, phase = axes[0][0], axes[1][0]
    for f in BAND_GHZ:
        phase.plot(codes, [states[code][f][0] for code in codes], marker=".", linewidth=0.8, label=f"{f} GHz")
        gain.plot(codes, [states[code][f][1] for code in codes], marker=".", linewidth=0.8, label=f"{f} GHz")
    gain.set_ylabel("Sdd21 gain (dB)")
    phase.set_ylabel("phase error (deg)")
    phase.set_xlabel("phase code")
    phase.set_xticks(range(0, STATES, 4))
    for axes_row in axes:
        axes_row[0].grid(linewidth=0.3)
        axes_row[0].tick_params(labelsize=7)
    gain.legend(fontsize=7, ncol=3)
    gain.set_title("Gain and phase error of the 32 states after trim, tt", fontsize=9)
    save(fig, path, label)


def return_loss(loss_csv, label, path, shown=range(0, STATES, 4)):
    curves = read_curves(loss_csv, "code", "frequency_hz", "return_loss_db")
    codes = sorted(curves, key=int)
    fig, axes = figure()
    axes = axes[0][0]
    colours = plt.get_cmap("viridis")
    for code in codes:
        if int(code) in shown:
            frequency, loss = curves[code]
            axes.plot([f / 1e9 for f in frequency], loss, linewidth=0.8, color=colours(int(code) / STATES),
                      label=f"code {code}")
    frequency = curves[codes[0]][0]
    if any(curves[code][0] != frequency for code in codes):
        raise PlotError(f"{loss_csv}: the codes were not swept over the same frequencies")
    least = [min(curves[code][1][n] for code in codes) for n in range(len(frequency))]
    axes.plot([f / 1e9 for f in frequency], least, color="black", linewidth=1.2,
              label=f"least of {len(codes)} codes")
    limit_line(axes, "return_loss")
    axes.axvspan(2.3, 2.5, color="0.9", zorder=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("input return loss (dB)")
    axes.grid(linewidth=0.3)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=6, ncol=2)
    axes.set_title("Input return loss, mid trims, tt", fontsize=9)
    save(fig, path, label)


def noise_figure(noise_csv, label, path):
    rows = read_rows(noise_csv, ("code", "nf_db"))
    figures = {int(number(row["code"], "code", noise_csv)): number(row["nf_db"], "nf_db", noise_csv) for row in rows}
    if sorted(figures) != list(range(STATES)):
        raise PlotError(f"{noise_csv}: codes {sorted(figures)} are not 0 to {STATES - 1}")
    fig, axes = figure()
    axes = axes[0][0]
    axes.plot(list(figures), list(figures.values()), marker="o", markersize=3, linewidth=0.8,
              label="noise figure at 2.4 GHz")
    limit_line(axes, "noise_figure")
    axes.set_xticks(range(0, STATES, 4))
    finish(axes, "phase code", "noise figure (dB)", "Noise figure at 2.4 GHz against phase code, mid trims, tt")
    save(fig, path, label)


def phase_rms_against_frequency(record_csv, label, path):
    fig, axes = figure()
    axes = axes[0][0]
    for corner, (frequency, rms) in sorted(read_model_record(record_csv).items()):
        axes.plot([f / 1e9 for f in frequency], rms, marker=".", linewidth=0.8, label=corner)
    limit_line(axes, "phase_rms_trimmed")
    axes.axvspan(2.3, 2.5, color="0.9", zorder=0)
    finish(axes, "frequency (GHz)", "rms phase error after trim (deg)",
           "rms phase error over 32 states after trim, by corner")
    save(fig, path, label)


def phase_rms_6bit_against_frequency(record_csv, transistors_csv, label, path):
    """The model's 64-state rms across the band, with the transistors' at the band points."""
    fig, axes = figure()
    axes = axes[0][0]
    transistors = read_model_record(transistors_csv, "phase_rms_6bit_deg")
    for corner, (frequency, rms) in sorted(read_model_record(record_csv, "phase_rms_6bit_deg").items()):
        line, = axes.plot([f / 1e9 for f in frequency], rms, linewidth=0.8, label=f"{corner}, model")
        if corner not in transistors:
            raise PlotError(f"{transistors_csv}: no transistor points at {corner}")
        points, values = transistors[corner]
        axes.plot([f / 1e9 for f in points], values, linestyle="none", marker="o", markersize=4,
                  color=line.get_color(), label=f"{corner}, transistors")
    limit_line(axes, "phase_rms_6bit")
    axes.axvspan(2.3, 2.5, color="0.9", zorder=0)
    finish(axes, "frequency (GHz)", "rms phase error after trim (deg)",
           "rms phase error over the 64 states of the 6-bit mode after trim, by corner")
    save(fig, path, label)


def finish(axes, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(linewidth=0.3)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=7)
    axes.set_title(title, fontsize=9)


def copy_picture(source, label, path):
    """A picture that another target draws, copied with its label underneath."""
    with Image.open(source) as picture:
        width, height = picture.size
        footer = 0.3
        fig = plt.figure(figsize=(width / DPI, height / DPI + footer), dpi=DPI)
        axes = fig.add_axes((0, footer / (height / DPI + footer), 1, 1 - footer / (height / DPI + footer)))
        axes.imshow(picture.convert("RGB"), interpolation="none")
    axes.axis("off")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.text(0.01, 0.005, textwrap.fill(label, width // 5), fontsize=6, color="0.35", ha="left", va="bottom")
    fig.savefig(path)
    plt.close(fig)
    shrink(path)


# Command

def model_label(record_csv):
    folder = Path(record_csv).parent
    if (folder / "run.txt").exists():
        return run_label(read_run(folder))
    return f"model record {record_csv}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="folder of the main, s11, noise and layout runs")
    parser.add_argument("--out", required=True, help="folder of the datasheet's pictures")
    parser.add_argument("--model-record", help="corner,frequency_hz,phase_rms_deg from the model, where it exists")
    args = parser.parse_args(argv)
    runs, out = Path(args.runs), Path(args.out)

    try:
        main_run = read_run(runs / "main")
        gain_against_code(runs / "main" / "states.csv", run_label(main_run), out / "gain_tt.png")
        copy_picture(runs / "main" / "polar_tt.png", run_label(main_run), out / "polar_tt.png")
        return_loss(runs / "s11" / "return_loss.csv", run_label(read_run(runs / "s11")), out / "return_loss_tt.png")
        noise_figure(runs / "noise" / "noise_figure.csv", run_label(read_run(runs / "noise")),
                     out / "noise_figure_tt.png")
        layout = read_run(runs / "layout")
        pictures = sorted((runs / "layout").glob("*.png"))
        if not pictures:
            raise PlotError(f"no layout pictures in {runs / 'layout'}")
        for picture in pictures:
            copy_picture(picture, run_label(layout), out / picture.name)
        if args.model_record and Path(args.model_record).exists():
            phase_rms_against_frequency(args.model_record, model_label(args.model_record),
                                        out / "phase_rms_model.png")
            phase_rms_6bit_against_frequency(args.model_record, Path(args.model_record).with_name("transistors.csv"),
                                             model_label(args.model_record), out / "phase_rms_6bit_model.png")
        else:
            print(f"no model record at {args.model_record}, so the plot of rms phase error against "
                  f"frequency is not drawn")
    except (PlotError, FileNotFoundError) as problem:
        print(f"plots stopped: {problem}", file=sys.stderr)
        return 1
    for picture in sorted(out.glob("*.png")):
        print(f"{picture} {picture.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
