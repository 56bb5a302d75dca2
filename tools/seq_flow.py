#!/usr/bin/env python3
"""Place and route nowel_seq with the stock OpenROAD flow, and print its slack and violations."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow" / "nowel_seq"
CORNERS = ("slow", "fast")
SIDES = ("max", "min")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


def read_slacks(text):
    """{(corner, side): seconds} from the 'slack CORNER SIDE VALUE' lines of slack.tcl."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(r"slack (\w+) (max|min) (\S+)\s*", line)
        if match is None:
            raise FlowError(f"unreadable slack line: {line!r}")
        corner, side, value = match.groups()
        try:
            seconds = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack line: {line!r}") from None
        # OpenSTA gives about 1e30 when no path was timed
        if not math.isfinite(seconds) or abs(seconds) > 1.0:
            raise FlowError(f"no timed path behind {line!r}")
        if (corner, side) in slacks:
            raise FlowError(f"slack of {corner} {side} given twice")
        slacks[corner, side] = seconds
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over the corners, in ns."""
    missing = [f"{corner} {side}" for corner in CORNERS for side in SIDES if (corner, side) not in slacks]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    setup = min(slacks[corner, "max"] for corner in CORNERS)
    hold = min(slacks[corner, "min"] for corner in CORNERS)
    return setup * 1e9, hold * 1e9


def drc_report_count(path):
    """Violations listed in the detailed router's DRC report, which is empty when clean."""
    if not path.is_file():
        raise FlowError(f"missing DRC report {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    count = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and not count:
        raise FlowError(f"unreadable DRC report {path}")
    return count


def violations(metrics_path, report_path):
    """Detailed-routing DRC errors plus nets with antenna violations."""
    if not metrics_path.is_file():
        raise FlowError(f"missing route metrics {metrics_path}")
    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route metrics {metrics_path}: {error}") from None
    counts = []
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{metrics_path.name}: {key} is {value!r}, not a count")
        counts.append(value)

    listed = drc_report_count(report_path)
    if listed != counts[0]:
        raise FlowError(f"{report_path.name} lists {listed} violations, {metrics_path.name} counts {counts[0]}")
    return sum(counts)


def run(command, log, **options):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
        except FileNotFoundError as error:
            raise FlowError(str(error)) from None
    if result.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}:\n{tail}")


def config_value(name):
    """A variable of the flow's config.mk as make expands it."""
    result = subprocess.run(["make", "-s", "-f", str(FLOW / "config.mk"), "--eval", "print-%: ; @echo $($*)",
                             f"print-{name}"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    value = result.stdout.strip()
    if result.returncode != 0 or not value:
        raise FlowError(f"config.mk gives no {name}: {value or result.returncode}")
    for path in value.split():
        if not Path(path).is_file():
            raise FlowError(f"config.mk names {path} in {name}, which does not exist")
    return value


def flow(folder):
    """Run the flow in folder, which holds its scratch files, results, logs and reports."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    # Only a folder of an earlier flow run is emptied, so that a wrong --out never wipes a build.
    if folder.exists() and any(folder.iterdir()):
        if not (folder / "flow.log").is_file():
            raise FlowError(f"{folder} holds files but no flow.log, so it is not a flow folder to empty")
        shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)

    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={folder}"], folder / "flow.log", cwd=folder)

    results = folder / "results" / "sky130hd" / "nowel_seq" / "base"
    files = {"NOWEL_ODB": results / "6_final.odb", "NOWEL_FINAL_SDC": results / "6_final.sdc",
             "NOWEL_SPEF": results / "6_final.spef"}
    for path in files.values():
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    # The slack is read on the Liberty files that the flow itself repaired against
    environment = {**os.environ, **{name: str(path) for name, path in files.items()},
                   **{name: config_value(name) for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES")}}
    log = folder / "slack.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "slack.tcl")], log,
        cwd=folder, env=environment)

    setup, hold = worst_slacks(read_slacks(log.read_text()))
    logs = folder / "logs" / "sky130hd" / "nowel_seq" / "base"
    reports = folder / "reports" / "sky130hd" / "nowel_seq" / "base"
    count = violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    return setup, hold, count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="flow folder (default $SIGNOFF_DIR/flow, else build/seq_flow)")
    args = parser.parse_args(argv)

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    folder = args.out or (Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "seq_flow")
    try:
        setup, hold, count = flow(folder.resolve())
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
