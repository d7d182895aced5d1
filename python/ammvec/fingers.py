"""An extracted netlist with the parallel fingers of each device merged, for faster simulation.

Magic extracts every drawn finger as a device of its own, so a DAC tail unit of fifteen
3 um fingers is fifteen transistors. Fingers that share all four nets, their length and
their width become one device of that many fingers (nf), with the widths, junction areas
and perimeters summed, which the kit's models bin by the width of one finger as before. Dummies with every terminal on
one net carry no current and are left out. Capacitors and every other line stay as they are.
"""

import argparse
import re
import sys
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    """A device line that cannot be read."""


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def device(line):
    """(name, nets, model, parameters) of a MOSFET subcircuit line, or None for any other line."""
    fields = line.split()
    if not fields or not fields[0].lower().startswith("x") or not re.search(r"__[np]fet_", line):
        return None
    positional = [field for field in fields if "=" not in field]
    if len(positional) != 6:
        raise NetlistError(f"a MOSFET line without four nets and a model: {line.strip()}")
    parameters = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        parameters[key.lower()] = value
    return fields[0], positional[1:5], positional[5], parameters


def merged(lines):
    """The netlist's lines with parallel fingers merged and shorted dummies dropped, and the
    number of devices left."""
    out, groups = [], {}
    for line in lines:
        found = device(line)
        if found is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = found
        if drain == gate == source == bulk:
            continue
        kept = tuple(sorted((key, value) for key, value in parameters.items() if key not in SUMMED + ("nf",)))
        finger = (number(parameters.get("w", "0")) / number(parameters.get("nf", "1")), number(parameters.get("nf", "1")))
        key = (model, gate, bulk, tuple(sorted((drain, source))), kept, round(finger[0], 6))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "kept": kept, "sums": dict.fromkeys(SUMMED, 0.0), "fingers": 0}
            out.append(key)
        group = groups[key]
        group["fingers"] += round(finger[1])
        # a finger drawn the other way round brings its drain area to the group's source
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if drain != group["nets"][0] else {}
        for summed in SUMMED:
            group["sums"][swap.get(summed, summed)] += number(parameters.get(summed, "0"))
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        group = groups[item]
        sizes = " ".join(f"{key}={group['sums'][key]:.6g}" for key in SUMMED) + f" nf={group['fingers']}"
        kept = " ".join(f"{key}={value}" for key, value in group["kept"])
        text.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {sizes} {kept}".rstrip())
    return text, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        lines = Path(args.netlist).read_text().splitlines()
        text, devices = merged(lines)
    except (OSError, NetlistError) as problem:
        print(f"fingers: {problem}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text("\n".join(text) + "\n")
    before = sum(device(line) is not None for line in lines)
    print(f"{args.output}: {before} devices merged into {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
