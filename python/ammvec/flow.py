"""Decoder through the stock OpenROAD flow, and its slack, routing and size figures."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGN_CONFIG = ROOT / "flow" / "ammvec_ctrl" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "ammvec_ctrl"
VARIANT = "base"
CORNERS = {"slow", "fast"}
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
# The final report prints slack to 10 ps.
REPORT_ROUNDING_NS = 0.006

FINISH_KEYS = {
    "setup_slack_ns": "finish__timing__setup__ws",
    "hold_slack_ns": "finish__timing__hold__ws",
    "cell_count": "finish__design__instance__count",
    "cell_area_um2": "finish__design__instance__area",
    "core_area_um2": "finish__design__core__area",
}
ROUTE_KEYS = {
    "drc": "detailedroute__route__drc_errors",
    "antenna": "detailedroute__antenna__violating__nets",
}


class FlowError(RuntimeError):
    """The flow failed, or one of its reports is missing or unreadable."""


def folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / VARIANT


def read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except UnicodeDecodeError as error:
        raise FlowError(f"{path} is not text: {error}") from None


def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    values = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path} has no number for {key}")
        values[name] = value
    return values


def corners_timed(log):
    return set(re.findall(r"^read_liberty -corner (\S+) ", read_text(log), re.M))


def report_worst_setup(report):
    found = re.findall(r"^worst slack max (\S+)$", read_text(report), re.M)
    if len(found) != 1:
        raise FlowError(f"{report} has no single worst setup slack")
    try:
        return float(found[0])
    except ValueError:
        raise FlowError(f"{report} gives the worst setup slack as {found[0]!r}") from None


def drc_markers(report):
    return sum(line.startswith("violation type:") for line in read_text(report).splitlines())


def figures(work):
    """Figures of a finished flow in work, each read from the flow's own reports."""
    logs, reports = folder(work, "logs"), folder(work, "reports")

    # both corners timed
    timed = corners_timed(logs / "6_report.log")
    if timed != CORNERS:
        raise FlowError(f"the final timing read corners {sorted(timed)}, not {sorted(CORNERS)}")

    # slack, worst over the corners
    finish = read_metrics(logs / "6_report.json", FINISH_KEYS)
    printed = report_worst_setup(reports / "6_finish.rpt")
    if abs(printed - finish["setup_slack_ns"]) > REPORT_ROUNDING_NS:
        raise FlowError(f"setup slack {finish['setup_slack_ns']} in the metrics but {printed} in 6_finish.rpt")

    # routing
    route = read_metrics(logs / "5_2_route.json", ROUTE_KEYS)
    markers = drc_markers(reports / "5_route_drc.rpt")
    if markers != route["drc"]:
        raise FlowError(f"{markers} markers in 5_route_drc.rpt but {route['drc']} DRC errors in the metrics")

    return {
        "setup_slack_ns": finish["setup_slack_ns"],
        "hold_slack_ns": finish["hold_slack_ns"],
        "route_violations": int(route["drc"] + route["antenna"]),
        "drc_violations": int(route["drc"]),
        "antenna_violations": int(route["antenna"]),
        "cell_count": int(finish["cell_count"]),
        "cell_area_um2": finish["cell_area_um2"],
        "core_area_um2": finish["core_area_um2"],
    }


def run(work, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # a fresh run
    work.mkdir(parents=True, exist_ok=True)
    for name in ORFS_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    # Yosys's abc hangs under a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={DESIGN_CONFIG}",
               f"WORK_HOME={work.resolve()}"]
    with log.open("w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=work,
                                env=environment).returncode
    if status:
        tail = read_text(log).splitlines()[-20:]
        raise FlowError("\n".join([*tail, f"the flow stopped with exit {status}, see {log}"]))


def default_work():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=None,
                        help="output folder (default $SIGNOFF_DIR/orfs, else build/flow)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run without running the flow")
    args = parser.parse_args(argv)
    work = (args.work or default_work()).resolve()
    log = work / "flow.log"

    try:
        if not args.reports_only:
            start = time.monotonic()
            run(work, log)
            print(f"flow finished in {time.monotonic() - start:.0f} s, log in {log}")
        results = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
