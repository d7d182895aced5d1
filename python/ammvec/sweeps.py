"""Return loss and noise figure of the phase codes at tt, for the datasheet."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from ammvec import measure, ngspice, table
from ammvec.trim import MID

RETURN_LOSS_HZ = (2.0e9, 2.8e9)
RETURN_LOSS_POINTS = 33
BAND_HZ = (2.3e9, 2.5e9)
NOISE_HZ = 2.4e9

NOISE_SOURCE = ngspice.QUIET_SOURCE


def run_deck(folder, name, header, netlist, body, control):
    deck = [f"* {name}", header.rstrip(), f'.include "{netlist}"',
            f'.include "{ngspice.ROOT / "spice" / "ammvec.spice"}"',
            f'.include "{ngspice.ROOT / "benches" / "include" / "rig.spice"}"',
            body, ".control", *control, ".endc", ".end", ""]
    ngspice.simulate(folder, name, deck)


# Input return loss

def return_loss(folder, header, netlist, codes, vdd):
    """Return loss in dB of each code over the sweep, mid trims, from one ngspice run."""
    control = ["setplot const", "op", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        control += ngspice.state_lines(code, MID, MID, MID, vdd)
        control += [f"sp lin {RETURN_LOSS_POINTS} {RETURN_LOSS_HZ[0]:g} {RETURN_LOSS_HZ[1]:g}",
                    f"wrdata s11_{code}.txt {ngspice.SPARAMETERS}", "destroy all"]
    run_deck(folder, "s11", header, netlist, ngspice.PORTS, control)

    losses = {}
    for code in codes:
        frequency, s = measure.read_sparameters(folder / f"s11_{code}.txt")
        if len(frequency) != RETURN_LOSS_POINTS:
            raise measure.DataError(f"s11_{code}.txt holds {len(frequency)} points, not {RETURN_LOSS_POINTS}")
        _, sdd11 = measure.mixed_mode(frequency, s)
        losses[code] = (frequency, measure.return_loss_db(sdd11))
    return losses


# Noise figure

def noise_figures(folder, header, netlist, codes, vdd):
    """Noise figure in dB at 2.4 GHz of each code, mid trims, from one ngspice run."""
    # KLU breaks .noise, so the default solver is named here in case a header selects KLU.
    body = ".options sparse\n" + NOISE_SOURCE
    control = ["setplot const", "op", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        control += ngspice.state_lines(code, MID, MID, MID, vdd)
        control += [f"noise v(o_p,o_n) vin lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                    f"wrdata noise_{code}.txt inoise_spectrum", "destroy all"]
    run_deck(folder, "noise", header, netlist, body, control)
    return {code: read_noise_figure(folder / f"noise_{code}.txt") for code in codes}


def read_noise_figure(path):
    frequency, vectors = measure.read_wrdata(path, complex_values=False)
    if "inoise_spectrum" not in vectors:
        raise measure.DataError(f"{path}: no column inoise_spectrum")
    if len(frequency) != 1 or not np.isclose(frequency[0], NOISE_HZ, rtol=1e-6):
        raise measure.DataError(f"{path} holds {frequency}, not {NOISE_HZ:g} Hz alone")
    return float(measure.noise_figure_db(vectors["inoise_spectrum"])[0])


# Tables

def write_return_loss(path, losses):
    with open(path, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["code", "frequency_hz", "return_loss_db"])
        for code, (frequency, loss) in losses.items():
            writer.writerows([code, f"{f:.6g}", f"{value:.3f}"] for f, value in zip(frequency, loss))


def write_noise(path, figures):
    with open(path, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["code", "nf_db"])
        writer.writerows([code, f"{value:.3f}"] for code, value in figures.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=("s11", "noise"))
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)
    folder = Path(args.out).resolve()
    codes = range(table.STATES)
    try:
        header, netlist = ngspice.standalone(folder)
        vdd = ngspice.NOMINAL_VDD
        if args.sweep == "s11":
            losses = return_loss(folder, header, netlist, codes, vdd)
            write_return_loss(folder / "return_loss.csv", losses)
            band = [loss[(frequency >= BAND_HZ[0] * 0.999) & (frequency <= BAND_HZ[1] * 1.001)]
                    for frequency, loss in losses.values()]
            print(f"return_loss_min_db = {min(float(loss.min()) for loss in band):.4g} (2.3 to 2.5 GHz, every code)")
            print(f"sweep_min_db = {min(float(loss.min()) for _, loss in losses.values()):.4g} (2.0 to 2.8 GHz)")
        else:
            figures = noise_figures(folder, header, netlist, codes, vdd)
            write_noise(folder / "noise_figure.csv", figures)
            print(f"nf_db = {figures[4]:.4g} (code 4)")
            print(f"nf_max_db = {max(figures.values()):.4g}")
    except (ngspice.SimulationError, measure.DataError) as problem:
        print(f"sweep stopped: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
