#!/usr/bin/env python3
"""Delay tables of the comparator stages and the L 0.5 inverter of NOWEL, swept in ngspice."""

import argparse
import csv
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gmid import NGSPICE_ERRORS, SPICEINIT, SweepError


PREFIX = "sky130_fd_pr__"

# Comparator devices by role, with the connection each has in nowel_comp.
# The tool refuses a schematic whose devices are renamed or connected otherwise.
COMPARATOR_ROLES = {
    "pair_plus": ("XMN1", ("D1", "SNS", "TAIL", "VSS")),
    "pair_minus": ("XMN2", ("D2", "OUT", "TAIL", "VSS")),
    "tail": ("XMT", ("TAIL", "BN", "VSS", "VSS")),
    "load_diode": ("XMP1", ("D1", "D1", "PVIN", "PVIN")),
    "load_out": ("XMP2", ("D2", "D1", "PVIN", "PVIN")),
    "stage": ("XMCS", ("CSOUT", "D2", "PVIN", "PVIN")),
    "sink": ("XMSK", ("CSOUT", "BN", "VSS", "VSS")),
    "inverter_p": ("XMIP", ("RAW", "CSOUT", "PVIN", "PVIN")),
    "inverter_n": ("XMIN", ("RAW", "CSOUT", "VSS", "VSS")),
    "nand_p": ("XMAP1", ("FLAGB", "RAW", "PVIN", "PVIN")),
    "nand_n": ("XMAN1", ("FLAGB", "RAW", "NA", "VSS")),
}
COMPARATOR_WIRING = {"d2": ("CD2", ("D2", "VSS")), "csout": ("CCS", ("CSOUT", "VSS"))}
TOP_WIRING = {"csout": ("CWCSOUT", ("csout", "VSS"))}

# BN is the master bias unit, 1 uA a device
BN_UNIT_UA = 1.0

# Axes of the tables. The schematic's own loads are added to the load axes.
INVERTER_LOADS_FF = [2.0, 5.0, 10.0, 20.0, 50.0]
TAIL_UA = [1.0, 2.0, 3.0, 4.0, 6.0]
D2_LOADS_FF = [5.0, 10.0, 20.0]
SINK_UA = [0.5, 1.0, 2.0, 4.0]
CSOUT_LOADS_FF = [5.0, 20.0, 50.0]
OVERDRIVES_MV = [10.0, 30.0]
DROPOUTS_V = [0.2, 0.6]
INVERTER_REFERENCE_LOAD_FF = 10.0

# Input steps: the driver inverter sees a 50 ps ramp, the comparator a 2 ns one
INVERTER_EDGES_NS = (1.0, 11.0)
INVERTER_STOP_NS = 21.0
INVERTER_RAMP_NS = 0.05
INVERTER_MAX_STEP_NS = 0.005
COMPARATOR_EDGES_NS = (20.0, 420.0)
COMPARATOR_STOP_NS = 820.0
COMPARATOR_RAMP_NS = 2.0
# FLAG_RAW switches in well under a nanosecond. A 1 ns step put its release
# 0.1 ns off a 0.05 ns run, 0.2 ns keeps every stage within 0.03 ns.
COMPARATOR_MAX_STEP_NS = 0.2

SWITCH_STEP_V = 0.001

INVERTER_COLUMNS = ["load_ff", "edge", "delay_ns"]
COMPARATOR_COLUMNS = ["dropout_v", "overdrive_mv", "tail_ua", "sink_ua", "d2_load_ff",
                      "csout_load_ff", "drawn", "edge", "d2_level_v", "csout_level_v",
                      "pair_ns", "stage_ns", "inverter_ns", "total_ns", "note"]
COMPARATOR_STAGES = ["pair", "stage", "inverter", "total"]


@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    parameters: str
    multiplier: int

    def line(self, name, nodes, multiplier=None):
        """Instance line on new nodes; multiplier=1 drops the schematic's m."""
        parameters = self.parameters
        if multiplier is not None:
            parameters = re.sub(r"\bm\s*=\s*\S+", "", parameters, flags=re.I).strip()
            if multiplier != 1:
                parameters += f" m={multiplier}"
        return f"{name} {' '.join(nodes)} {self.model} {parameters}"


@dataclass
class Comparator:
    devices: dict
    d2_load_ff: float
    csout_load_ff: float

    @property
    def drawn_tail_ua(self):
        return self.devices["tail"].multiplier * BN_UNIT_UA

    @property
    def drawn_sink_ua(self):
        return self.devices["sink"].multiplier * BN_UNIT_UA


# Schematic

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise SweepError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuit_lines(path, name):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such schematic")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())

    body, inside = [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif keyword == ".ends" and inside:
            return body
        elif inside:
            body.append(words)
    raise SweepError(f"{path}: no subcircuit {name}")


def find_instance(body, name, where):
    found = [words for words in body if words[0].lower() == name.lower()]
    if len(found) != 1:
        raise SweepError(f"{where}: expected one {name}, found {len(found)}")
    return found[0]


def parse_device(body, name, nodes, where):
    words = find_instance(body, name, where)
    if len(words) < 6:
        raise SweepError(f"{where}: {name} has too few fields")
    actual = tuple(words[1:5])
    if tuple(node.lower() for node in actual) != tuple(node.lower() for node in nodes):
        raise SweepError(f"{where}: {name} connects {' '.join(actual)}, expected {' '.join(nodes)}")
    model = words[5]
    if not model.lower().startswith(PREFIX):
        raise SweepError(f"{where}: {name} is {model}, not a kit device")
    parameters = " ".join(words[6:])
    keys = {key.lower() for key in re.findall(r"(\w+)\s*=", parameters)}
    missing = {"w", "l", "ad", "as", "pd", "ps"} - keys
    if missing:
        raise SweepError(f"{where}: {name} lacks {', '.join(sorted(missing))}")
    multiplier = re.search(r"\bm\s*=\s*(\S+)", parameters, re.I)
    count = spice_number(multiplier.group(1)) if multiplier else 1.0
    if count < 1 or count != int(count):
        raise SweepError(f"{where}: {name} has m={count:g}")
    return Device(name=words[0], nodes=actual, model=model, parameters=parameters, multiplier=int(count))


def parse_capacitor(body, name, nodes, where):
    """Estimated wiring in fF; a drawn cell drops it, which reads as zero."""
    if not any(words[0].lower() == name.lower() for words in body):
        return 0.0
    words = find_instance(body, name, where)
    if len(words) != 4 or tuple(n.lower() for n in words[1:3]) != tuple(n.lower() for n in nodes):
        raise SweepError(f"{where}: {name} is not a capacitor from {nodes[0]} to {nodes[1]}")
    return spice_number(words[3]) * 1e15


def read_comparator(netlist, top):
    """The comparator from the netlist that is simulated, and its CSOUT wiring from the top level."""
    body = subcircuit_lines(netlist, "nowel_comp")
    devices = {role: parse_device(body, name, nodes, netlist)
               for role, (name, nodes) in COMPARATOR_ROLES.items()}
    d2 = parse_capacitor(body, *COMPARATOR_WIRING["d2"], netlist)
    csout = parse_capacitor(body, *COMPARATOR_WIRING["csout"], netlist)

    # CSOUT is a port, and the top level adds its wiring to the power-down clamp
    csout += parse_capacitor(subcircuit_lines(top, "nowel"), *TOP_WIRING["csout"], top)
    return Comparator(devices=devices, d2_load_ff=d2, csout_load_ff=csout)


def with_drawn(values, drawn):
    return sorted(set(values) | {drawn})


# Decks

def header_lines(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", ""]


def control_lines(saved, analysis, data_file, vectors):
    return ["",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "save " + " ".join(saved),
            analysis,
            f"wrdata {data_file} " + " ".join(vectors),
            ".endc",
            ".end",
            ""]


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in points) + ")"


def build_inverter_deck(header, netlist, comparator, corner, vdd, loads_ff, data_file):
    p, n = comparator.devices["inverter_p"], comparator.devices["inverter_n"]
    rise, fall = INVERTER_EDGES_NS
    ramp = INVERTER_RAMP_NS
    lines = header_lines(f"* Delay of the L 0.5 inverter against load, corner {corner}", header, netlist)
    lines += [f"Vpvin pvin 0 {vdd:g}",
              f"Vin in 0 {pwl([(0, 0), (rise, 0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0)])}",
              ""]

    # Each load has its own driver, so that every inverter sees the edge of a real gate.
    vectors = []
    for index, load in enumerate(loads_ff):
        lines += [p.line(f"XDP{index}", (f"a{index}", "in", "pvin", "pvin")),
                  n.line(f"XDN{index}", (f"a{index}", "in", "0", "0")),
                  p.line(f"XUP{index}", (f"y{index}", f"a{index}", "pvin", "pvin")),
                  n.line(f"XUN{index}", (f"y{index}", f"a{index}", "0", "0")),
                  f"CL{index} y{index} 0 {load:g}f",
                  ""]
        vectors += [f"v(a{index})", f"v(y{index})"]

    analysis = f"tran {INVERTER_MAX_STEP_NS:g}n {INVERTER_STOP_NS:g}n 0 {INVERTER_MAX_STEP_NS:g}n"
    return "\n".join(lines + control_lines(vectors, analysis, data_file, vectors)), vectors


def bias_lines(device, node, current_ua, count):
    """A diode of the device's unit size, fed so that count units carry current_ua."""
    unit = current_ua / count
    return [f"I{node} pvin {node} {unit:g}u",
            device.line(f"X{node.upper()}", (node, node, "0", "0"), multiplier=1)]


def chain_subcircuit(comparator):
    """One comparator as drawn, with bias diodes of its own.

    Chains that shared one bias diode kicked it together through the sinks'
    gate-drain capacitance, which slowed the trip edge by 2 ns at tt.
    """
    d = comparator.devices
    return [".subckt comparator_chain pvin inp inn d2 csout raw tail_unit=1u sink_unit=1u cd2=2f ccs=2f",
            "Itail pvin bt {tail_unit}",
            d["tail"].line("XBT", ("bt", "bt", "0", "0"), multiplier=1),
            "Isink pvin bs {sink_unit}",
            d["sink"].line("XBS", ("bs", "bs", "0", "0"), multiplier=1),
            d["pair_plus"].line("XMN1", ("d1", "inp", "tail", "0")),
            d["pair_minus"].line("XMN2", ("d2", "inn", "tail", "0")),
            d["tail"].line("XMT", ("tail", "bt", "0", "0")),
            d["load_diode"].line("XMP1", ("d1", "d1", "pvin", "pvin")),
            d["load_out"].line("XMP2", ("d2", "d1", "pvin", "pvin")),
            d["stage"].line("XMCS", ("csout", "d2", "pvin", "pvin")),
            d["sink"].line("XMSK", ("csout", "bs", "0", "0")),
            d["inverter_p"].line("XMIP", ("raw", "csout", "pvin", "pvin")),
            d["inverter_n"].line("XMIN", ("raw", "csout", "0", "0")),
            d["nand_p"].line("XMAP1", ("flagb", "raw", "pvin", "pvin")),
            d["nand_n"].line("XMAN1", ("flagb", "raw", "0", "0")),
            "CD2 d2 0 {cd2}",
            "CCS csout 0 {ccs}",
            ".ends",
            ""]


@dataclass(frozen=True)
class Point:
    dropout_v: float
    overdrive_mv: float
    tail_ua: float
    sink_ua: float
    d2_load_ff: float
    csout_load_ff: float
    drawn: bool


def comparator_points(comparator):
    """Pair table at the drawn sink and CSOUT load, stage table at the drawn tail and D2 load."""
    tail, sink = comparator.drawn_tail_ua, comparator.drawn_sink_ua
    d2, csout = comparator.d2_load_ff, comparator.csout_load_ff
    points = []
    for dropout in DROPOUTS_V:
        for overdrive in OVERDRIVES_MV:
            for current in with_drawn(TAIL_UA, tail):
                for load in with_drawn(D2_LOADS_FF, d2):
                    points.append(Point(dropout, overdrive, current, sink, load, csout,
                                        current == tail and load == d2))
            for current in with_drawn(SINK_UA, sink):
                for load in with_drawn(CSOUT_LOADS_FF, csout):
                    if current == sink and load == csout:
                        continue
                    points.append(Point(dropout, overdrive, tail, current, d2, load, False))
    return points


def bias_node(kind, current_ua):
    return f"{kind}_{current_ua:g}".replace(".", "p")


def input_node(dropout, overdrive):
    return f"inp_{dropout:g}_{overdrive:g}".replace(".", "p")


def reference_node(dropout):
    return f"inn_{dropout:g}".replace(".", "p")


def build_switch_deck(header, netlist, comparator, corner, vdd, sinks_ua, data_file):
    """The common-source stage at each sink current and the inverter, their inputs swept."""
    d = comparator.devices
    lines = header_lines(f"* Switching levels of the comparator's output stages, corner {corner}", header, netlist)
    lines += [f"Vpvin pvin 0 {vdd:g}", "Vgate gate 0 0", ""]
    vectors = []
    for current in sinks_ua:
        node = bias_node("bs", current)
        lines += bias_lines(d["sink"], node, current, d["sink"].multiplier)
        lines += [d["stage"].line(f"XCS_{node}", (f"out_{node}", "gate", "pvin", "pvin")),
                  d["sink"].line(f"XSK_{node}", (f"out_{node}", node, "0", "0")),
                  ""]
        vectors.append(f"v(out_{node})")
    lines += [d["inverter_p"].line("XIP", ("inverter", "gate", "pvin", "pvin")),
              d["inverter_n"].line("XIN", ("inverter", "gate", "0", "0"))]
    vectors.append("v(inverter)")
    analysis = f"dc Vgate 0 {vdd:.4f} {SWITCH_STEP_V:g}"
    return "\n".join(lines + control_lines(vectors, analysis, data_file, vectors)), vectors


def build_comparator_deck(header, netlist, comparator, corner, vdd, points, data_file):
    d = comparator.devices
    trip, release = COMPARATOR_EDGES_NS
    ramp = COMPARATOR_RAMP_NS
    lines = header_lines(f"* Delay of the comparator stages, corner {corner}", header, netlist)
    lines += chain_subcircuit(comparator)
    lines += [f"Vpvin pvin 0 {vdd:g}", ""]

    # SNS steps across OUT, held at vdd - dropout
    vectors = []
    for dropout in sorted({p.dropout_v for p in points}):
        middle = vdd - dropout
        lines.append(f"V{reference_node(dropout)} {reference_node(dropout)} 0 {middle:g}")
        for overdrive in sorted({p.overdrive_mv for p in points if p.dropout_v == dropout}):
            step = overdrive * 1e-3
            node = input_node(dropout, overdrive)
            shape = [(0, middle - step), (trip, middle - step), (trip + ramp, middle + step),
                     (release, middle + step), (release + ramp, middle - step)]
            lines.append(f"V{node} {node} 0 {pwl(shape)}")
            vectors.append(f"v({node})")
    lines.append("")

    tail_units, sink_units = d["tail"].multiplier, d["sink"].multiplier
    for index, point in enumerate(points):
        lines.append(f"XC{index} pvin {input_node(point.dropout_v, point.overdrive_mv)} "
                     f"{reference_node(point.dropout_v)} d2_{index} csout_{index} raw_{index} "
                     f"comparator_chain tail_unit={point.tail_ua / tail_units:g}u "
                     f"sink_unit={point.sink_ua / sink_units:g}u "
                     f"cd2={point.d2_load_ff:g}f ccs={point.csout_load_ff:g}f")
        vectors += [f"v(d2_{index})", f"v(csout_{index})", f"v(raw_{index})"]

    analysis = f"tran {COMPARATOR_MAX_STEP_NS:g}n {COMPARATOR_STOP_NS:g}n 0 {COMPARATOR_MAX_STEP_NS:g}n"
    return "\n".join(lines + control_lines(vectors, analysis, data_file, vectors)), vectors


# Waveforms

def read_waveforms(path, scale, vectors, stop):
    """Read one wrdata file into {vector: array}, or raise SweepError."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no data, the simulation did not finish")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"{path}: empty")
    names = [name.lower() for name in lines[0]]
    expected = [scale] + [vector.lower() for vector in vectors]
    if names != expected:
        raise SweepError(f"{path}: header is {' '.join(lines[0][:4])} ..., expected {' '.join(expected[:4])} ...")

    rows = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise SweepError(f"{path}, line {number}: {len(row)} fields, expected {len(names)}")
        try:
            rows.append([float(value) for value in row])
        except ValueError:
            raise SweepError(f"{path}, line {number}: not a number in {' '.join(row[:4])} ...") from None
    data = np.array(rows).reshape(-1, len(names))
    if data.shape[0] < 10:
        raise SweepError(f"{path}: only {data.shape[0]} points")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: NaN or infinite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SweepError(f"{path}: the {scale} column does not increase")
    if abs(data[-1, 0] - stop) > 1e-6 * max(abs(stop), 1e-12) + 1e-15:
        raise SweepError(f"{path}: ends at {data[-1, 0]:g}, expected {stop:g} (truncated run?)")
    return {name: data[:, k] for k, name in enumerate([scale] + list(vectors))}


def crossing(time, value, level, rising, start, end):
    """Time at which value first passes level in the given direction within start..end."""
    inside = (time >= start) & (time <= end)
    t, v = time[inside], value[inside]
    if t.size < 2:
        raise SweepError(f"no samples between {start:g} and {end:g}")
    above = v >= level if rising else v <= level
    if above[0]:
        side = "above" if rising else "below"
        raise SweepError(f"already {side} {level:.4g} at {start:g}, before the edge")
    k = np.argmax(above)
    if not above[k]:
        direction = "rise" if rising else "fall"
        raise SweepError(f"does not {direction} past {level:.4g} between {start:g} and {end:g}")
    share = (level - v[k - 1]) / (v[k] - v[k - 1])
    return t[k - 1] + share * (t[k] - t[k - 1])


def switching_level(gate, output, level):
    """Gate voltage at which a falling transfer curve passes level."""
    low = output <= level
    if low[0] or not low[-1]:
        raise SweepError(f"the output does not fall through {level:.3g} V over the input sweep")
    k = np.argmax(low)
    share = (output[k - 1] - level) / (output[k - 1] - output[k])
    return gate[k - 1] + share * (gate[k] - gate[k - 1])


def inverter_delays(waves, vdd, loads_ff):
    """Output rise and fall delays, 50 % to 50 %, of each loaded inverter."""
    time = waves["time"]
    rise, fall = (edge * 1e-9 for edge in INVERTER_EDGES_NS)
    stop = INVERTER_STOP_NS * 1e-9
    half = vdd / 2
    rows = []
    for index, load in enumerate(loads_ff):
        a, y = waves[f"v(a{index})"], waves[f"v(y{index})"]
        try:
            # driver output falls first, so the inverter's output rises first
            falling_in = crossing(time, a, half, False, rise, fall)
            rising_out = crossing(time, y, half, True, rise, fall)
            rising_in = crossing(time, a, half, True, fall, stop)
            falling_out = crossing(time, y, half, False, fall, stop)
        except SweepError as error:
            raise SweepError(f"inverter at {load:g} fF: {error}") from None
        rows.append((load, "rise", (rising_out - falling_in) * 1e9))
        rows.append((load, "fall", (falling_out - rising_in) * 1e9))
    return rows


@dataclass
class Timing:
    point: Point
    edge: str
    d2_level: float
    csout_level: float
    stages: tuple = None
    note: str = ""


def comparator_delays(waves, vdd, points, stage_levels, inverter_level):
    """Stage delays of each chain on the trip and the release edge.

    Each inner node is timed where it passes the switching level of the stage it
    drives, which keeps the stage delays positive where mid-supply did not. A
    point away from the drawn sizes that does not switch is kept, with the reason.
    """
    time = waves["time"]
    trip, release = (edge * 1e-9 for edge in COMPARATOR_EDGES_NS)
    stop = COMPARATOR_STOP_NS * 1e-9
    rows = []
    for index, point in enumerate(points):
        sns = waves[f"v({input_node(point.dropout_v, point.overdrive_mv)})"]
        d2, csout, raw = (waves[f"v({node}_{index})"] for node in ("d2", "csout", "raw"))
        level = stage_levels[point.sink_ua]
        middle = vdd - point.dropout_v
        for edge, start, end, up in (("trip", trip, release, True), ("release", release, stop, False)):
            timing = Timing(point, edge, level, inverter_level)
            if edge == "release" and rows[-1].stages is None:
                timing.note = "the trip before it did not switch"
                rows.append(timing)
                continue
            try:
                times = [crossing(time, sns, middle, up, start, end),
                         crossing(time, d2, level, up, start, end),
                         crossing(time, csout, inverter_level, not up, start, end),
                         crossing(time, raw, vdd / 2, up, start, end)]
            except SweepError as error:
                if point.drawn:
                    raise SweepError(f"comparator {describe(point)}, {edge}: {error}") from None
                timing.note = str(error)
            else:
                steps = np.diff(times) * 1e9
                timing.stages = (*steps, (times[3] - times[0]) * 1e9)
            rows.append(timing)
    return rows


def describe(point):
    return (f"dropout {point.dropout_v:g} V, overdrive {point.overdrive_mv:g} mV, "
            f"tail {point.tail_ua:g} uA, sink {point.sink_ua:g} uA, "
            f"D2 {point.d2_load_ff:g} fF, CSOUT {point.csout_load_ff:g} fF")


def worst(values):
    """Largest entry of (label, value) pairs, the first of equals."""
    values = list(values)
    if not values:
        raise SweepError("nothing to compare")
    best = values[0]
    for candidate in values[1:]:
        if candidate[1] > best[1]:
            best = candidate
    return best


# Output

def write_table(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def inverter_rows(delays):
    return [[f"{load:g}", edge, f"{delay:.5g}"] for load, edge, delay in delays]


def comparator_rows(delays):
    rows = []
    for timing in delays:
        point = timing.point
        stages = [f"{value:.5g}" for value in timing.stages] if timing.stages else [""] * 4
        rows.append([f"{point.dropout_v:g}", f"{point.overdrive_mv:g}", f"{point.tail_ua:g}",
                     f"{point.sink_ua:g}", f"{point.d2_load_ff:g}", f"{point.csout_load_ff:g}",
                     int(point.drawn), timing.edge, f"{timing.d2_level:.4f}", f"{timing.csout_level:.4f}",
                     *stages, timing.note])
    return rows


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such table, run the sweep first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            raise SweepError(f"{path}: not a delay table of this kind")
        rows = list(reader)
    if not rows:
        raise SweepError(f"{path}: no rows")
    return rows


def drawn_figures(comparator_table, inverter_table):
    """Figures at the schematic's sizes: each stage and edge, worst over the dropouts."""
    figures = {}
    for overdrive in sorted({float(row["overdrive_mv"]) for row in comparator_table}):
        for stage in COMPARATOR_STAGES:
            for edge in ("trip", "release"):
                candidates = [(row["dropout_v"], float(row[f"{stage}_ns"])) for row in comparator_table
                              if row["drawn"] == "1" and row["edge"] == edge
                              and float(row["overdrive_mv"]) == overdrive]
                dropout, value = worst(candidates)
                figures[f"comp_{stage}_{edge}_ns_od{overdrive:g}"] = (value, f"dropout {dropout} V")
    for edge in ("rise", "fall"):
        rows = [row for row in inverter_table
                if row["edge"] == edge and float(row["load_ff"]) == INVERTER_REFERENCE_LOAD_FF]
        if len(rows) != 1:
            raise SweepError(f"inverter table has {len(rows)} {edge} rows at {INVERTER_REFERENCE_LOAD_FF:g} fF")
        figures[f"inverter_{edge}_ns_{INVERTER_REFERENCE_LOAD_FF:g}ff"] = (float(rows[0]["delay_ns"]), "")
    return figures


def print_summary(comparator, corner, vdd, comparator_table, inverter_table, figures):
    print(f"Delay tables at corner {corner}, PV_IN {vdd:g} V")
    print(f"L 0.5 inverter, {'load fF':>8}{'rise ns':>10}{'fall ns':>10}")
    for load in sorted({float(row["load_ff"]) for row in inverter_table}):
        delays = {row["edge"]: row["delay_ns"] for row in inverter_table if float(row["load_ff"]) == load}
        print(f"{'':16}{load:>8g}{float(delays['rise']):>10.3f}{float(delays['fall']):>10.3f}")

    print(f"Comparator at the drawn sizes: tail {comparator.drawn_tail_ua:g} uA, "
          f"sink {comparator.drawn_sink_ua:g} uA, D2 {comparator.d2_load_ff:g} fF, "
          f"CSOUT {comparator.csout_load_ff:g} fF")
    print(f"{'dropout':>8}{'od mV':>7}{'edge':>9}{'pair':>8}{'stage':>8}{'inv':>8}{'total ns':>10}")
    for row in comparator_table:
        if row["drawn"] == "1":
            print(f"{row['dropout_v']:>8}{row['overdrive_mv']:>7}{row['edge']:>9}"
                  + "".join(f"{float(row[f'{s}_ns']):>8.2f}" for s in COMPARATOR_STAGES[:3])
                  + f"{float(row['total_ns']):>10.2f}")
    drawn = next(row for row in comparator_table if row["drawn"] == "1")
    print(f"D2 timed at {float(drawn['d2_level_v']):.3f} V, CSOUT at {float(drawn['csout_level_v']):.3f} V, "
          f"FLAG_RAW at {vdd / 2:.3f} V")

    stuck = [row for row in comparator_table if row["note"]]
    if stuck:
        print(f"{len(stuck)} edges away from the drawn sizes did not switch in "
              f"{COMPARATOR_EDGES_NS[1] - COMPARATOR_EDGES_NS[0]:g} ns:")
        for row in stuck:
            print(f"  dropout {row['dropout_v']} V, {row['overdrive_mv']} mV, tail {row['tail_ua']} uA, "
                  f"sink {row['sink_ua']} uA, D2 {row['d2_load_ff']} fF, CSOUT {row['csout_load_ff']} fF, "
                  f"{row['edge']}: {row['note']}")

    # figures for signoff, one per line
    for name, (value, _) in figures.items():
        print(f"{name} = {value:.4g}")


# Commands

def run_ngspice(ngspice, folder, deck_name, text, corner):
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    problems = [line.strip() for line in result.stdout.splitlines() if NGSPICE_ERRORS.search(line)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit code {result.returncode}"
        raise SweepError(f"ngspice failed on {deck.name} at corner {corner} ({detail}), see {log}")


def run_sweep(args):
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise SweepError("no model header, give --header or set SIGNOFF_HEADER")
    header = Path(header).resolve()
    if not header.is_file():
        raise SweepError(f"model header {header} does not exist")

    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise SweepError("no supply, give --vdd or set SIGNOFF_VDD")
    vdd = float(vdd)
    if not 1.0 < vdd < 2.2:
        raise SweepError(f"supply {vdd:g} V is outside the 1.8 V devices' range")

    corner = args.corner or os.environ.get("SIGNOFF_CORNER") or header.stem
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or "build/delay").resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(SPICEINIT)
    netlist = Path(args.netlist or os.environ.get("SIGNOFF_NETLIST") or "cir/nowel_comp.spice").resolve()
    comparator = read_comparator(netlist, Path(args.top).resolve())

    names = {kind: out / f"{kind}_{corner}.dat" for kind in ("inverter", "switch", "comparator")}
    for path in [*names.values(), out / f"inverter_{corner}.csv", out / f"comparator_{corner}.csv"]:
        path.unlink(missing_ok=True)

    # inverter
    loads = INVERTER_LOADS_FF
    deck, vectors = build_inverter_deck(header, netlist, comparator, corner, vdd, loads, names["inverter"].name)
    run_ngspice(args.ngspice, out, f"inverter_{corner}.sp", deck, corner)
    waves = read_waveforms(names["inverter"], "time", vectors, INVERTER_STOP_NS * 1e-9)
    inverter_table = inverter_rows(inverter_delays(waves, vdd, loads))

    # switching level of the common-source stage
    points = comparator_points(comparator)
    sinks = sorted({point.sink_ua for point in points})
    deck, vectors = build_switch_deck(header, netlist, comparator, corner, vdd, sinks, names["switch"].name)
    run_ngspice(args.ngspice, out, f"switch_{corner}.sp", deck, corner)
    waves = read_waveforms(names["switch"], "v-sweep", vectors, vdd)
    gate = waves["v-sweep"]
    inverter_level = switching_level(gate, waves["v(inverter)"] - gate, 0.0)
    stage_levels = {current: switching_level(gate, waves[vector], inverter_level)
                    for current, vector in zip(sinks, vectors)}

    # comparator chains
    deck, vectors = build_comparator_deck(header, netlist, comparator, corner, vdd, points, names["comparator"].name)
    run_ngspice(args.ngspice, out, f"comparator_{corner}.sp", deck, corner)
    waves = read_waveforms(names["comparator"], "time", vectors, COMPARATOR_STOP_NS * 1e-9)
    comparator_table = comparator_rows(comparator_delays(waves, vdd, points, stage_levels, inverter_level))

    write_table(out / f"inverter_{corner}.csv", INVERTER_COLUMNS, inverter_table)
    write_table(out / f"comparator_{corner}.csv", COMPARATOR_COLUMNS, comparator_table)

    inverter_table = read_table(out / f"inverter_{corner}.csv", INVERTER_COLUMNS)
    comparator_table = read_table(out / f"comparator_{corner}.csv", COMPARATOR_COLUMNS)
    print_summary(comparator, corner, vdd, comparator_table, inverter_table,
                  drawn_figures(comparator_table, inverter_table))
    return 0


def run_worst(args):
    """Slowest corner of each drawn-size figure, beside the typical one."""
    folder = Path(args.folder)
    figures = {}
    for corner in args.corners:
        comparator_table = read_table(folder / corner / f"comparator_{corner}.csv", COMPARATOR_COLUMNS)
        inverter_table = read_table(folder / corner / f"inverter_{corner}.csv", INVERTER_COLUMNS)
        for name, (value, note) in drawn_figures(comparator_table, inverter_table).items():
            figures.setdefault(name, []).append((corner, value, note))

    typical = args.corners[0]
    print(f"{'figure':<34}{typical + ' ns':>10}{'slowest ns':>12}  corner")
    for name, entries in figures.items():
        corner, value = worst((entry[0], entry[1]) for entry in entries)
        note = next(entry[2] for entry in entries if entry[0] == corner)
        where = corner + (f", {note}" if note else "")
        print(f"{name:<34}{entries[0][1]:>10.3g}{value:>12.3g}  {where}")
    return 0


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="delay.py", description=__doc__)
    commands = parser.add_subparsers(dest="command")

    sweep = commands.add_parser("sweep", help="simulate and write the tables (default)")
    sweep.add_argument("--header", help="model header (default $SIGNOFF_HEADER)")
    sweep.add_argument("--vdd", type=float, help="PV_IN in V (default $SIGNOFF_VDD)")
    sweep.add_argument("--out", help="output folder (default $SIGNOFF_DIR, else build/delay)")
    sweep.add_argument("--corner", help="corner name for the files (default $SIGNOFF_CORNER)")
    sweep.add_argument("--netlist", help="netlist holding nowel_comp (default $SIGNOFF_NETLIST, "
                       "else cir/nowel_comp.spice)")
    sweep.add_argument("--top", default="cir/nowel.spice", help="top level, for the wiring on CSOUT")
    sweep.add_argument("--ngspice", default="ngspice")

    slowest = commands.add_parser("worst", help="slowest corner of each figure at the drawn sizes")
    slowest.add_argument("folder", help="folder holding one subfolder of tables per corner")
    slowest.add_argument("corners", nargs="+", help="corner names, the typical one first")

    if not argv or argv[0] not in ("sweep", "worst", "-h", "--help"):
        argv = ["sweep", *argv]
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(sys.argv[1:] if argv is None else argv)
    try:
        return run_worst(args) if args.command == "worst" else run_sweep(args)
    except SweepError as error:
        print(f"delay: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
