"""Touchstone views: 4-port S-parameters of every 6-bit state and mute after trim, 1 to 4 GHz."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

from ammvec import measure, procedure, table, trim
from ammvec.ngspice import ROOT, at_conditions, command, run_sparameters

# 10 MHz steps, rounded to whole hertz so that the file's GHz column reads cleanly
FREQUENCIES_HZ = np.round(np.linspace(1e9, 4e9, 301))
PORT_NAMES = ("in_p", "in_n", "out_p", "out_n")
Z0 = 50.0
STATES = [*map(table.Fine, range(table.FINE_STATES)), table.MUTE]
CHECK_HZ = 2.4e9
ISOLATION_HZ = (2.3e9, 2.5e9)

# Readback must match the written values to the precision that repr keeps, far inside this.
READBACK_TOLERANCE = 1e-9


def state_name(state):
    """File stem of a state: phase6_NN for a 6-bit index, mute for mute."""
    if isinstance(state, table.Fine):
        if not 0 <= state.index < table.FINE_STATES:
            raise measure.DataError(f"6-bit index {state.index} is outside 0 to {table.FINE_STATES - 1}")
        return f"phase6_{state.index:02d}"
    if state == table.MUTE:
        return "mute"
    raise measure.DataError(f"{state!r} is neither a 6-bit index nor mute")


def describe(state):
    if state == table.MUTE:
        return "mute (every cell to bleed)"
    w_i, w_q = table.weights(state)
    return (f"6-bit index {state.index}, target {table.target_deg(state):.3f} deg, "
            f"weights I {w_i:+d}, Q {w_q:+d}")


def _check_codes(codes):
    if (not isinstance(codes, (tuple, list)) or len(codes) != 3
            or not all(isinstance(code, (int, np.integer)) and code in trim.CODES for code in codes)):
        raise measure.DataError(f"trim codes must be three integers from 0 to 7, not {codes!r}")


def write(folder, corner, state, codes, frequency, s, conditions="", made_by=""):
    """Write one state's network as CORNER_STATE.s4p in folder and return its path.

    codes is (qtrim, gtrim_i, gtrim_q), frequency in Hz, s an (n, 4, 4) array in port order
    in_p, in_n, out_p, out_n.
    """
    if not re.fullmatch(r"[a-z][a-z0-9_]*", str(corner)):
        raise measure.DataError(f"corner name {corner!r} is not a plain lower-case name")
    stem = state_name(state)
    _check_codes(codes)

    try:
        frequency = np.asarray(frequency, dtype=float)
        s = np.asarray(s, dtype=complex)
    except (TypeError, ValueError) as error:
        raise measure.DataError(f"{stem}: frequency or S-parameters are not numbers ({error})") from None
    if frequency.ndim != 1 or len(frequency) < 2:
        raise measure.DataError("frequency must be a list of at least two points")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise measure.DataError("frequency must be positive, finite and rising")
    if s.shape != (len(frequency), 4, 4):
        raise measure.DataError(f"expected ({len(frequency)}, 4, 4) S-parameters, got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise measure.DataError(f"{stem}: non-finite S-parameters")

    qtrim, gtrim_i, gtrim_q = codes
    ports = ", ".join(f"{number} {name}" for number, name in enumerate(PORT_NAMES, start=1))
    lines = [f"ammvec 4-port S-parameters, ports {ports}, {Z0:g} ohm reference each",
             f"state {stem}: {describe(state)}",
             f"corner {corner}" + (f": {conditions}" if conditions else ""),
             f"trim qtrim {qtrim}, gtrim_i {gtrim_i}, gtrim_q {gtrim_q}",
             "outputs measured through 100 pF series DC blocks"]
    if made_by:
        lines.append(made_by)

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0,
                           name=f"ammvec_{corner}_{stem}")
    network.frequency.unit = "GHz"
    network.comments = "\n".join(f" {line}" for line in lines)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(filename=network.name, dir=folder, skrf_comment=False)
    return folder / f"{network.name}.s4p"


def sdd21(network):
    """Sdd21 of a network read from one of the files (ports paired in_p/in_n, out_p/out_n)."""
    if network.nports != 4:
        raise measure.DataError(f"{network.name}: {network.nports} ports, expected 4")
    return measure.mixed_mode(network.f, network.s)[0]


def readback(path, frequency, s):
    """Read a written file with scikit-rf and check it against what was written."""
    network = skrf.Network(str(path))
    if network.nports != 4 or not np.allclose(network.f, frequency, rtol=1e-9, atol=0):
        raise measure.DataError(f"{path}: {network.nports} ports on {len(network.f)} points read back")
    if not np.allclose(network.z0, Z0):
        raise measure.DataError(f"{path}: reference impedance read back as {np.unique(network.z0)}")
    if np.max(np.abs(network.s - s)) > READBACK_TOLERANCE:
        raise measure.DataError(f"{path}: S-parameters read back differ from those written")
    return network


def made_by():
    """Commit line for the files, with a note when the working tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--",
                                  "spice", "benches", "python", "layout", "rtl", "crossings"],
                                 cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise measure.DataError(f"cannot read the commit: {error}") from None
    return f"made by the touchstone bench on commit {commit}" + (" with uncommitted changes" if changes else "")


def run(folder, header, netlist, vdd, temp):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    solved = procedure.solve(folder, header, netlist)
    codes = (solved.qtrim, solved.gtrim_i, solved.gtrim_q)

    states = [(state, *codes) for state in STATES]
    results = run_sparameters(folder, "views", at_conditions(header, vdd, temp), netlist, states, vdd,
                              FREQUENCIES_HZ)
    missing = [state_name(state[0]) for state in states if state not in results]
    if missing:
        raise measure.DataError(f"no S-parameters for {', '.join(missing)}")

    conditions = f"process {process}, {vdd:g} V, {temp:g} C"
    stamp = made_by()
    output = folder / "s4p"
    gains = {}
    for state in STATES:
        s = results[(state, *codes)]
        path = write(output, corner, state, codes, FREQUENCIES_HZ, s, conditions, stamp)
        gains[state] = sdd21(readback(path, FREQUENCIES_HZ, s))

    centre = int(np.argmin(np.abs(FREQUENCIES_HZ - CHECK_HZ)))
    band = (FREQUENCIES_HZ >= ISOLATION_HZ[0] - 1) & (FREQUENCIES_HZ <= ISOLATION_HZ[1] + 1)
    code0, code4 = gains[table.Fine(0)], gains[table.Fine(8)]
    target = np.exp(-1j * np.radians(table.target_deg(table.Fine(8))))
    turn_error = np.degrees(np.angle(code4[centre] * np.conj(code0[centre]) * target))
    isolation = 20 * np.log10(np.abs(code0[band]) / np.abs(gains[table.MUTE][band]))
    return {
        "qtrim": solved.qtrim, "gtrim_i": solved.gtrim_i, "gtrim_q": solved.gtrim_q,
        "files": len(list(output.glob("*.s4p"))), "points": len(FREQUENCIES_HZ),
        "gain_code0_2p4ghz_db": float(20 * np.log10(np.abs(code0[centre]))),
        "gain_code4_2p4ghz_db": float(20 * np.log10(np.abs(code4[centre]))),
        "phase_error_code4_2p4ghz_deg": float(turn_error),
        "mute_isolation_min_db": float(isolation.min()),
    }


def main(argv=None):
    return command(run, __doc__, argv, errors=(trim.TrimError, measure.DataError))


if __name__ == "__main__":
    sys.exit(main())
