"""ngspice runs of the whole circuit: deck fragments, conditions, states and the bench command."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ammvec import measure, table

ROOT = Path(__file__).resolve().parents[2]
BAND_HZ = (2.3e9, 2.4e9, 2.5e9)
NOMINAL_VDD = 1.8
NOMINAL_TEMP = 27.0
SPARAMETERS = " ".join(f"S_{row}_{column}" for row in range(1, 5) for column in range(1, 5))
CELLS = ("qaf", "dac", "bias", "ammvec_core")
EXTRACTED = ROOT / "build" / "extracted"

# Direct Newton never finds this circuit's operating point and gmin stepping always does, so we
# start with gmin stepping. The S-parameters come out bit-identical and each op takes a third of the time.
OP_OPTIONS = ".option noopiter"

PORTS = """
* 50 ohm ports, outputs DC-blocked
vp1 in_p 0 dc 0 ac 1 portnum 1 z0 50
vp2 in_n 0 dc 0 ac 1 portnum 2 z0 50
cblk_p out_p o_p 100p
cblk_n out_n o_n 100p
vp3 o_p 0 dc 0 ac 1 portnum 3 z0 50
vp4 o_n 0 dc 0 ac 1 portnum 4 z0 50
"""

# Noise runs keep the source quiet, and its noise at T0 is added from the gain
QUIET_SOURCE = """
* 100 ohm differential source and the next stage's 100 ohm, both quiet
vin src_p 0 dc 0 ac 1
ein src_n 0 src_p 0 -1
rs_p src_p in_p 50 noisy=0
rs_n src_n in_n 50 noisy=0
cblk_p out_p o_p 100p
cblk_n out_n o_n 100p
rl_p o_p 0 50 noisy=0
rl_n o_n 0 50 noisy=0
"""


class SimulationError(RuntimeError):
    """A simulation did not give its data."""


# Conditions and states

def at_conditions(header, vdd, temp):
    """The corner's header with its supply and temperature replaced; models and seed stay."""
    lines = header.splitlines()
    temps = [n for n, line in enumerate(lines) if re.match(r"(?i)\.temp\s", line)]
    supplies = [n for n, line in enumerate(lines) if re.match(r"(?i)\.param\s+vdd\s*=", line)]
    if len(temps) != 1 or len(supplies) != 1:
        raise SimulationError("the header needs exactly one .temp line and one .param vdd line")
    lines[temps[0]] = f".temp {temp:g}"
    lines[supplies[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines) + "\n"


def has_mismatch(header):
    """True for a header of a mismatch sample."""
    return any(re.match(r"(?i)\.param\s+mc_mm_switch\s*=\s*1\b", line) for line in header.splitlines())


def state_lines(code, qtrim, gtrim_i, gtrim_q, vdd):
    levels = {name: vdd * on for name, on in table.enables(code).items()}
    for name, value in (("qtrim", qtrim), ("gtrim_i", gtrim_i), ("gtrim_q", gtrim_q)):
        levels |= {f"{name}{bit}": vdd * (value >> bit & 1) for bit in range(3)}
    return [f"alter v{name} dc = {level:g}" for name, level in levels.items()]


# Running ngspice

def check_log(log, returncode, name):
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)
               or "Timestep too small" in line or "simulation(s) aborted" in line]
    if returncode or trouble:
        raise SimulationError(f"ngspice run {name} failed (exit {returncode}): {' | '.join(trouble[:2])}; see {log}")


def simulate(folder, name, lines):
    """Write a deck, run ngspice on it in folder and check both of its logs; the log's path.

    ngspice's notes go to stderr and would break lines printed on stdout, so they get a file
    of their own.
    """
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines))
    log, notes = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as output, open(notes, "w") as errors:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=errors)
    check_log(log, done.returncode, name)
    check_log(notes, done.returncode, name)
    return log


def run_sparameters(folder, name, header, netlist, states, vdd, frequencies=BAND_HZ):
    """Single-ended S-parameters (in_p, in_n, out_p, out_n) for each (code, qtrim, gtrim_i, gtrim_q).

    One ngspice run, on a linear grid from the first to the last frequency.
    """
    folder.mkdir(parents=True, exist_ok=True)
    control = ["setplot const", "op", "set wr_singlescale", "set wr_vecnames"]
    for number, state in enumerate(states):
        control += state_lines(*state, vdd)
        control += [f"sp lin {len(frequencies)} {frequencies[0]:g} {frequencies[-1]:g}",
                    f"wrdata {name}_{number}.txt {SPARAMETERS}", "destroy all"]
    deck = [f"* {name}: {len(states)} states", header.rstrip(), f'.include "{netlist}"',
            f'.include "{ROOT / "spice" / "ammvec.spice"}"', f'.include "{ROOT / "benches" / "include" / "rig.spice"}"',
            PORTS, OP_OPTIONS, ".control", *control, ".endc", ".end", ""]
    simulate(folder, name, deck)

    results = {}
    for number, state in enumerate(states):
        frequency, s = measure.read_sparameters(folder / f"{name}_{number}.txt")
        if len(frequency) != len(frequencies) or not np.allclose(frequency, frequencies):
            raise SimulationError(f"{name}_{number}.txt holds {len(frequency)} points from {frequency[0]:g} Hz, "
                                  f"not the {len(frequencies)} asked for")
        results[state] = s
    return results


def run_states(folder, name, header, netlist, states, vdd, frequencies=BAND_HZ):
    """Sdd21 and Sdd11 over the band for each (code, qtrim, gtrim_i, gtrim_q), from one ngspice run."""
    results = run_sparameters(folder, name, header, netlist, states, vdd, frequencies)
    return {state: measure.mixed_mode(frequencies, s) for state, s in results.items()}


# Benches

def standalone(folder):
    """Header, cell netlist and ngspice start-up file at tt, 1.8 V, 27 C for a run outside sign-off.

    Every block is the drawn one, from `signoff extract`, as in the sign-off runs.
    """
    folder.mkdir(parents=True, exist_ok=True)
    includes = [EXTRACTED / f"{cell}.spice" for cell in CELLS]
    missing = [path.name for path in includes if not path.exists()]
    if missing:
        raise SimulationError(f"{', '.join(missing)} missing from {EXTRACTED}: run make extract")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(f'.include "{path}"' for path in includes) + "\n")
    header = (f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
              f".option seed=1\n.temp {NOMINAL_TEMP:g}\n.param vdd={NOMINAL_VDD:g}\n")
    return header, netlist


def command(run, description, argv=None, errors=()):
    """Run a bench under sign-off (its corner, from the environment) or, with --out, at tt.

    A SimulationError or one of errors stops the bench with exit code 1.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", help="run folder when not under sign-off (tt, 1.8 V, 27 C)")
    args = parser.parse_args(argv)
    try:
        if args.out:
            folder = Path(args.out).resolve()
            header, netlist = standalone(folder)
            vdd, temp = NOMINAL_VDD, NOMINAL_TEMP
        else:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            folder = Path(os.environ["SIGNOFF_DIR"])
            vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        figures = run(folder, header, netlist, vdd, temp)
    except (SimulationError, *errors) as problem:
        print(f"bench stopped: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
