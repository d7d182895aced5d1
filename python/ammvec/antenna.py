"""Antenna violations of one drawn block, counted by Magic with the kit's antenna rules."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Magic lists each violation on the console only with debug set; otherwise it leaves them as feedback.
SCRIPT = """crashbackups stop
drc off
snap internal
gds read {gds}
load {cell}
select top cell
expand
extract do local
extract no all
extract all
antennacheck debug
antennacheck
quit -noprompt
"""


class AntennaError(RuntimeError):
    """A check that did not run to its end."""


def violations(log):
    """Violations in Magic's output, which must show the check finished."""
    if "antennacheck finished" not in log:
        raise AntennaError("Magic's antenna check did not finish")
    return len(re.findall(r"^Antenna violation detected", log, re.M))


def gates(netlist, cell):
    """Transistors of the cell in its extracted netlist, every one of whose gates the check covers."""
    text = Path(netlist).read_text(errors="replace")
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I):
        raise AntennaError(f"{netlist} does not define {cell}")
    return len(re.findall(r"^x\S*\s.*\bsky130_fd_pr__[np]fet_\w+", text, re.M | re.I))


def check(cell, gds, folder):
    folder.mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.exists():
        raise AntennaError(f"no Magic start-up file at {rcfile}")
    if not gds.exists():
        raise AntennaError(f"no layout at {gds}")
    script = folder / "antenna.tcl"
    script.write_text(SCRIPT.format(gds=gds.resolve(), cell=cell))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / "antenna.log").write_text(log)
    if done.returncode:
        raise AntennaError(f"Magic exited with {done.returncode}")
    return violations(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--out", help="run folder; default the sign-off run's own, else build/antenna/CELL")
    args = parser.parse_args(argv)
    gds = Path(args.gds) if args.gds else ROOT / "build" / "gds" / f"{args.cell}.gds"
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "antenna" / args.cell)
    try:
        count = check(args.cell, gds, folder)
        netlist = os.environ.get("SIGNOFF_NETLIST")
        transistors = gates(netlist, args.cell) if netlist else None
    except (AntennaError, OSError) as problem:
        print(f"antenna check stopped: {problem}", file=sys.stderr)
        return 1
    print(f"antenna_violations = {count}")
    if transistors is not None:
        print(f"antenna_transistors = {transistors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
