"""Table of the figures that one-off `signoff sim` runs printed, written as reStructuredText."""

import argparse
import dataclasses
import math
import re
import sys
import tomllib
from pathlib import Path

ROW_LINE = re.compile(r"row (?P<name>[\w.+-]+), (?P<status>met|missed|measured|not measured)"
                      r"(?P<schematic> on the schematic)?: (?P<text>.*)")
RESULT = re.compile(r"(?P<value>\S+)(?: (?P<unit>[^(]*?))? \((?P<limits>[^)]*)\) at (?P<where>[^;]+)"
                    r"(?:; (?P<count>\d+) values from (?P<low>\S+) to (?P<high>\S+)(?:, (?P<outside>\d+) outside)?)?")
LIMIT = re.compile(r"at (least|most) (\S+)")
NETLISTS = {"Schematic of": "schematic", "Configured netlists": "configured", "Extracted netlists": "extracted"}
RUN_KEYS = ("bench", "corner", "commit", "changes", "options", "exit", "cpu_s")


class ReportError(RuntimeError):
    """A run is missing, or printed something that cannot be read."""


@dataclasses.dataclass
class Outcome:
    row: str
    status: str
    text: str
    value: float = None
    where: str = ""
    count: int = 1
    low: float = None
    high: float = None


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    commit: str
    changes: str
    options: str
    exit: int
    cpu_s: float
    netlist: str
    outcomes: dict


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not finite")
    return value


def corner_reasons(text):
    """The comment lines right above each [[corner]], joined, in order."""
    reasons, comment = [], []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("#"):
            comment.append(stripped.lstrip("#").strip())
        elif stripped == "[[corner]]":
            reasons.append(" ".join(comment))
            comment = []
        else:
            comment = []
    return reasons


def load_config(path):
    text = Path(path).read_text()
    config = tomllib.loads(text)
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    if not corners or not rows:
        raise ReportError(f"{path} needs [[corner]] and [[spec]] entries")
    for corner, reason in zip(corners, corner_reasons(text)):
        corner["reason"] = reason
    for row in rows:
        row["bench"] = row["figure"].partition(".")[0]
    return corners, rows


def check_limits(row, limits, where):
    """The printed limits must be the configuration's, or the run used another one."""
    printed = {word: number(bar, where) for word, bar in LIMIT.findall(limits)}
    wanted = {word: row[key] for word, key in (("least", "min"), ("most", "max")) if key in row}
    if printed.keys() != wanted.keys() or any(not math.isclose(printed[word], wanted[word]) for word in wanted):
        raise ReportError(f"{where}: limits ({limits}) are not those of row {row['name']}")


def parse_outcome(line, row, where):
    match = ROW_LINE.fullmatch(line)
    if not match:
        raise ReportError(f"{where}: cannot read {line!r}")
    status, text = match["status"], match["text"].strip()
    if status == "not measured":
        if not text:
            raise ReportError(f"{where}: row {row['name']} is not measured and gives no reason")
        return Outcome(row["name"], "failed", text)
    result = RESULT.fullmatch(text)
    if not result:
        raise ReportError(f"{where}: cannot read the result {text!r}")
    if (result["unit"] or "") != row.get("unit", ""):
        raise ReportError(f"{where}: unit {result['unit']!r} is not {row.get('unit', '')!r} of row {row['name']}")
    check_limits(row, result["limits"], where)
    outcome = Outcome(row["name"], status, text, number(result["value"], where), result["where"].strip())
    if result["count"]:
        outcome.count = int(result["count"])
        outcome.low, outcome.high = number(result["low"], where), number(result["high"], where)
    return outcome


def read_info(path):
    if not path.exists():
        raise ReportError(f"{path} is missing: the run was not made or did not finish")
    info = {}
    for line in path.read_text().splitlines():
        key, equals, value = line.partition(" = ")
        if not equals or key not in RUN_KEYS or key in info:
            raise ReportError(f"{path}: cannot read {line!r}")
        info[key] = value.strip()
    if missing := [key for key in RUN_KEYS if key not in info]:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    if not re.fullmatch(r"-?\d+", info["exit"]):
        raise ReportError(f"{path}: exit {info['exit']!r} is not a status")
    info["exit"] = int(info["exit"])
    info["cpu_s"] = number(info["cpu_s"], f"{path} cpu_s")
    return info


def read_run(folder, bench, corner, rows):
    """One bench at one corner: its record and the outcome of each of its rows."""
    record, printout = (Path(folder) / f"{bench}.{corner}.{kind}" for kind in ("run", "txt"))
    info = read_info(record)
    if (info["bench"], info["corner"]) != (bench, corner):
        raise ReportError(f"{record} is of {info['bench']} at {info['corner']}")
    if not printout.exists():
        raise ReportError(f"{printout} is missing")

    outcomes, netlist = {}, ""
    wanted = {row["name"]: row for row in rows if row["bench"] == bench}
    for line in printout.read_text().splitlines():
        if line.startswith("row "):
            name = line[4:].partition(",")[0]
            if name not in wanted or name in outcomes:
                raise ReportError(f"{printout}: unexpected line {line!r}")
            outcomes[name] = parse_outcome(line, wanted[name], printout)
        elif line.startswith(SIGNED := "Not a sign-off. "):
            said = line.removeprefix(SIGNED)
            found = [word for start, word in NETLISTS.items() if said.startswith(start)]
            if len(found) != 1:
                raise ReportError(f"{printout}: cannot read {line!r}")
            netlist = found[0]
            if netlist == "schematic":
                listed = said.removeprefix("Schematic of").partition(";")[0]
                netlist = "schematic of " + ", ".join(sorted(cell.strip() for cell in listed.split(",")))
    if missing := [name for name in wanted if name not in outcomes]:
        raise ReportError(f"{printout} gives no figure for {', '.join(missing)}")
    if not netlist:
        raise ReportError(f"{printout} does not say which netlists were simulated")

    # signoff sim exits with 0 exactly when every binding row is met
    passed = all(outcome.status in ("met", "measured") or outcome.status == "missed" and wanted[name].get("stretch")
                 for name, outcome in outcomes.items())
    if passed and info["exit"]:
        raise ReportError(f"{printout}: every row is met but signoff sim exited with {info['exit']}")
    if not passed and not info["exit"]:
        raise ReportError(f"{printout}: a row is not met but signoff sim exited with 0")
    return Run(netlist=netlist, outcomes=outcomes, **info)


def collect(config, folder, corners=None):
    """{(bench, corner): Run} for every bench with a row, at the chosen corners."""
    known, rows = load_config(config)
    names = [corner["name"] for corner in known]
    chosen = corners or names
    if unknown := [name for name in chosen if name not in names]:
        raise ReportError(f"{config} has no corner {', '.join(unknown)}")
    benches = list(dict.fromkeys(row["bench"] for row in rows))
    runs = {(bench, corner): read_run(folder, bench, corner, rows) for corner in chosen for bench in benches}
    library = tomllib.loads(Path(config).read_text()).get("library", {}).get("cells", [])
    for run in runs.values():
        run.netlist = netlist_text(run.netlist, library)
    return [corner for corner in known if corner["name"] in chosen], rows, runs


def netlist_text(netlist, library):
    """'schematic', or which listed cells were simulated from their layout."""
    if not netlist.startswith("schematic of "):
        return netlist
    listed = netlist.removeprefix("schematic of ").split(", ")
    if unknown := [cell for cell in listed if cell not in library]:
        raise ReportError(f"signoff simulated {', '.join(unknown)}, which the configuration does not list")
    drawn = [cell for cell in library if cell not in listed]
    return f"{', '.join(drawn)} extracted, the rest schematic" if drawn else "schematic"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    words = [f"at least {row['min']:g}{unit}" if "min" in row else "", f"at most {row['max']:g}{unit}" if "max" in row else ""]
    return ", ".join(word for word in words if word)


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out + [""]


def cell(outcome, corner, notes):
    if outcome.status == "failed":
        number = notes.setdefault(outcome.text, len(notes) + 1)
        return f"failed, see note {number}"
    text = f"{outcome.value:.4g} {outcome.status}"
    if outcome.count > 1:
        where = outcome.where.removeprefix(corner).strip()
        text += f" (worst at {where}, {outcome.count} values from {outcome.low:.4g} to {outcome.high:.4g})"
    return text


def render(corners, rows, runs, intro, made_by):
    lines = [f".. Generated by {made_by} (python -m ammvec.report). Do not edit.", "", intro.rstrip(), ""]
    names = [corner["name"] for corner in corners]

    lines += ["Corners", "-------", ""]
    lines += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "R and C", "Reason"],
                   [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     corner.get("res", "typical"), corner.get("reason", "")] for corner in corners])

    notes = {}
    lines += ["Results", "-------", ""]
    body = []
    for row in rows:
        label = f"{row['about']} (``{row['figure']}``)" + " (stretch)" * row.get("stretch", False)
        body.append([label, limit_text(row)]
                    + [cell(runs[row["bench"], name].outcomes[row["name"]], name, notes) for name in names])
    lines += table(["Row", "Limit", *names], body)
    if notes:
        lines += ["Notes", "-----", ""]
        for text, number in notes.items():
            lines += [f"{number}. {text}", ""]

    lines += ["Runs", "----", ""]
    with_options = any(run.options for run in runs.values())
    header = ["Bench", "Corner", "Commit", "Uncommitted changes", "Netlist", "Exit", "CPU (s)"] + ["Options"] * with_options
    lines += table(header, [[run.bench, run.corner, run.commit[:10], run.changes, run.netlist, str(run.exit),
                             f"{run.cpu_s:.0f}"] + [run.options or "none"] * with_options for run in runs.values()])
    total = sum(run.cpu_s for run in runs.values())
    lines += [f"These runs took {total:.0f} s of CPU time in all.", ""]
    return "\n".join(lines)


def shortfalls(rows, runs):
    """Every binding cell that is not met, as text."""
    stretch = {row["name"] for row in rows if row.get("stretch")}
    return [f"{outcome.row} at {run.corner}: {outcome.status}" for run in runs.values()
            for outcome in run.outcomes.values() if outcome.status in ("missed", "failed") and outcome.row not in stretch]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, help="folder of BENCH.CORNER.txt and .run files")
    parser.add_argument("--corners", nargs="+", help="corners to tabulate, by default all of the configuration's")
    parser.add_argument("--intro", required=True, help="title and text that the table follows")
    parser.add_argument("--made-by", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        corners, rows, runs = collect(args.config, args.runs, args.corners)
    except ReportError as problem:
        print(f"report: {problem}", file=sys.stderr)
        return 2
    Path(args.out).write_text(render(corners, rows, runs, Path(args.intro).read_text(), args.made_by))
    print(f"wrote {args.out}")
    if missed := shortfalls(rows, runs):
        print(f"{len(missed)} binding results are not met:", *missed, sep="\n  ")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
