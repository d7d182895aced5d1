"""Decoder benches in Icarus: the check against the phase table, and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from ammvec import rtl_table

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
BENCHES = {
    "ammvec_ctrl_tb": ("failures", "vectors"),
    "ammvec_ctrl_reset_tb": ("reset_unknowns",),
}
ENABLES = "ammvec_enables.memb"


class BenchError(Exception):
    pass


def figures(text, names):
    """The named counts, each printed once as 'name = N' in a simulation's output."""
    found = {}
    for name in names:
        lines = re.findall(rf"^\s*{name}\s*=(.*)$", text, re.MULTILINE)
        if not lines:
            raise BenchError(f"no '{name} = N' line")
        if len(lines) > 1:
            raise BenchError(f"'{name}' is printed {len(lines)} times")
        value = lines[0].strip()
        if not value.isdigit():
            raise BenchError(f"'{name} = {value}' is not a count")
        found[name] = int(value)
    return found


def execute(command, log):
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from None
    log.write_text(done.stdout)
    if done.returncode:
        tail = " | ".join(done.stdout.strip().splitlines()[-3:])
        raise BenchError(f"{command[0]} failed (exit {done.returncode}): {tail}; see {log}")
    return done.stdout


def run_bench(folder, bench, enables):
    model = folder / f"{bench}.vvp"
    # Only the bench carries a timescale and the decoder inherits it, so that warning is off.
    execute(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(RTL), "-s", bench, "-o", str(model),
             str(ROOT / "tb" / f"{bench}.sv"), str(RTL / "ammvec_ctrl.sv")], folder / f"{bench}.build.log")
    output = execute(["vvp", "-n", str(model), f"+enables={enables}"], folder / f"{bench}.log")
    try:
        return figures(output, BENCHES[bench])
    except BenchError as problem:
        raise BenchError(f"{bench}: {problem}; see {folder / f'{bench}.log'}") from None


def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    enables = folder / ENABLES
    enables.write_text(rtl_table.render_enables())
    results = {}
    for bench in BENCHES:
        results.update(run_bench(folder, bench, enables))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder when not under sign-off (default build/logic)")
    parser.add_argument("--check", action="store_true",
                        help="exit 1 when the bench finds a mismatch or an unknown output after reset")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    try:
        results = run(folder)
    except BenchError as problem:
        print(f"bench stopped: {problem}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    if args.check and (results["failures"] or results["reset_unknowns"]):
        print("bench failed: the decoder does not match the table or leaves an output unknown", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
