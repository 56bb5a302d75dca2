#!/usr/bin/env python3
"""NOWEL trip current with a resistance between PVIN and the pass array's sources."""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import nowel_model as model  # noqa: E402
from delay import subcircuit_lines  # noqa: E402
from gmid import SweepError  # noqa: E402

TOP = ROOT / "cir" / "nowel.spice"
TRIP_BENCH = ROOT / "bench" / "trip.sp"

PASS_INSTANCE = "XPASS"
PASS_CELL = "nowel_pass"
PASS_SOURCE_PORT = "PVIN"
PASS_SOURCE_NODE = "pvin_pass"
RESISTOR = "RPVIN_PASS"

# The sensitivity per mV is quoted for the drop at the nominal threshold
NOMINAL_TRIP_A = 5e-3


class DropError(SweepError):
    pass


def moved_top(top, netlist, ohm):
    """The top level's lines with the pass array's source port on a node fed from PVIN through ohm."""
    if not ohm > 0:
        raise DropError(f"r_pvin = {ohm:g} ohm; the reference run is the one without a resistor")
    ports = model.subckt_ports(top, "nowel")
    body = [list(words) for words in subcircuit_lines(top, "nowel")]
    pass_ports = [port.lower() for port in model.subckt_ports(netlist, PASS_CELL)]
    if PASS_SOURCE_PORT.lower() not in pass_ports:
        raise DropError(f"{netlist}: {PASS_CELL} has no port {PASS_SOURCE_PORT}")

    found = [words for words in body if words[0].lower() == PASS_INSTANCE.lower()]
    if len(found) != 1:
        raise DropError(f"{top}: expected one {PASS_INSTANCE}, found {len(found)}")
    instance = found[0]
    if instance[-1].lower() != PASS_CELL or len(instance) != len(pass_ports) + 2:
        raise DropError(f"{top}: {PASS_INSTANCE} is not one {PASS_CELL} on {len(pass_ports)} nets")
    if any(PASS_SOURCE_NODE in (word.lower() for word in words) for words in body):
        raise DropError(f"{top}: the net {PASS_SOURCE_NODE} is already used")

    position = 1 + pass_ports.index(PASS_SOURCE_PORT.lower())
    supply = instance[position]
    instance[position] = PASS_SOURCE_NODE
    return [f".subckt nowel {' '.join(ports)}", *(" ".join(words) for words in body),
            f"{RESISTOR} {supply} {PASS_SOURCE_NODE} {ohm:.6g}", ".ends", ""]


def shift_figures(reference_ma, trip_ma, ohm):
    """Trip shift against the run without the resistor, in %, per ohm and per mV of drop at 5 mA."""
    if not reference_ma > 0 or not trip_ma > 0:
        raise DropError(f"trip currents of {reference_ma:g} and {trip_ma:g} mA")
    if not ohm > 0:
        raise DropError(f"r_pvin = {ohm:g} ohm")
    shift = (trip_ma / reference_ma - 1) * 100
    return {"trip_ma": trip_ma,
            "trip_ref_ma": reference_ma,
            "shift_pct": shift,
            "drop_mv": ohm * trip_ma,
            "shift_pct_per_ohm": shift / ohm,
            "shift_pct_per_mv": shift / (ohm * NOMINAL_TRIP_A * 1e3)}


def parameter(name):
    key = f"SIGNOFF_{name.upper()}"
    word = os.environ.get(key)
    if not word:
        raise DropError(f"{key} is not set; give the bench --at {name}=...")
    return model.number(name, word)


def trip(run, name, top, dropout):
    deck = model.bench_deck(TRIP_BENCH, run.header, run.netlist, top, {"dropout": dropout})
    return model.read_figures(run.simulate(name, deck), ("trip_ma",))["trip_ma"]


def measure(run, top, dropout, ohm):
    moved = moved_top(top, run.netlist, ohm)
    reference = trip(run, "trip_reference", [f".include {top}"], dropout)
    dropped = trip(run, "trip_pvin_drop", moved, dropout)
    return shift_figures(reference, dropped, ohm)


def main():
    try:
        dropout = parameter("dropout")
        ohm = parameter("r_pvin")
        run = model.environment()
        figures = measure(run, TOP, dropout, ohm)
    except SweepError as error:
        print(f"pvin_drop: error: {error}", file=sys.stderr)
        return 1

    print(f"NOWEL trip with {ohm:g} ohm from PVIN to the pass array's sources, corner {run.corner}, "
          f"dropout {dropout:g} V ({run.count} ngspice runs, {run.seconds:.0f} s)")
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"pvin_drop: error: {name} = {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
