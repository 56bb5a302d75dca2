#!/usr/bin/env python3
"""NOWEL trip-current model from block simulations at one corner, held against the whole circuit."""

import math
import os
import re
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from delay import BN_UNIT_UA, Device, spice_number, subcircuit_lines, worst  # noqa: E402
from gmid import NGSPICE_ERRORS, SPICEINIT, SweepError  # noqa: E402


TOP = ROOT / "cir" / "nowel.spice"
TRIP_BENCH = ROOT / "bench" / "trip.sp"
CORE_BENCH = ROOT / "bench" / "core.sp"
ENV = ROOT / "bench" / "env.inc"

# The trip rows' dropouts
DROPOUTS = (0.2, 0.6)
PASS_UNITS = 1000

# Every point of a DC sweep of the macro falls back to gmin stepping in the kit's hsa mode (the
# PCAS diode, pfet_01v8_lvt W 0.42 L 8, does it alone), about 0.25 s a point, so sweeps stay short.

# Hold sweep of SNS about OUT: coarse for I_REF and the conductance, fine at the comparator's switch
HOLD_SPAN_V = 0.02
HOLD_STEP_V = 0.002
SWITCH_SPAN_V = 0.002
SWITCH_STEP_V = 0.0002

# Load sweeps about the expected balance, as a share of it
BALANCE_SPAN = 0.04
BALANCE_POINTS = 9

LADDER_TEMPS = (-40.0, 27.0, 125.0)

NOISE_BAND_HZ = (1e3, 1e9)
NOISE_POINTS_PER_DECADE = 20

# Mismatch copies in one seeded run. The seed is fixed, so every corner sees the same draws.
MISMATCH_SEED = 20
SENSE_COPIES = 100
MIRROR_COPIES = 100
COMPARATOR_COPIES = 60
VI_COPIES = 40
LADDER_COPIES = 40

# A kit resistor thermal noise below this share of a plain resistor's means the models are silent
LEAST_RESISTOR_NOISE = 0.9

KIT = "sky130_fd_pr__"


class ModelError(SweepError):
    pass


# Model

@dataclass
class Terms:
    """The trip current at one corner and dropout, term by term (SI units)."""
    ladder_ohm: float
    vref: float
    vi_offset: float
    fold_ratio: float
    mirror_ratio: float
    pass_to_sense: float
    comp_offset: float
    sensitivity: float
    ramp: float
    lag: float

    @property
    def i_in(self):
        return self.fold_ratio * (self.vref + self.vi_offset) / self.ladder_ohm

    @property
    def i_ref(self):
        return self.mirror_ratio * self.i_in

    @property
    def balance(self):
        return self.pass_to_sense * self.i_ref

    @property
    def offset_shift(self):
        return self.comp_offset / self.sensitivity

    @property
    def lag_shift(self):
        return self.ramp * self.lag

    @property
    def trip(self):
        return self.balance + self.offset_shift + self.lag_shift


@dataclass
class Spread:
    """Relative sigmas of the current terms, and the comparator's offset sigma in V."""
    vi: float
    mirror: float
    sense: float
    comp_offset: float


def trip_sigma(terms, spread):
    relative = math.sqrt(spread.vi ** 2 + spread.mirror ** 2 + spread.sense ** 2) * terms.balance
    return math.hypot(relative, spread.comp_offset / terms.sensitivity)


def mirror_sigma(unit_sigma, inputs, outputs):
    return unit_sigma * math.sqrt(1 / inputs + 1 / outputs)


def sense_sigma(unit_sigma, pass_units=PASS_UNITS):
    return unit_sigma * math.sqrt(1 + 1 / pass_units)


def pair_offset_sigma(pair_sigma, load_sigma, gm_pair, gm_load):
    """Input offset of the mirror-loaded pair from each side's gate-voltage sigma."""
    return math.sqrt(2) * math.hypot(pair_sigma, gm_load / gm_pair * load_sigma)


def agreement(model_trips, transistor_trips):
    """Worst |model - transistors| / transistors in %, and its dropout."""
    if not model_trips or set(model_trips) != set(transistor_trips):
        raise ModelError(f"model dropouts {sorted(model_trips)} against transistor dropouts "
                         f"{sorted(transistor_trips)}")
    errors = []
    for dropout, transistors in transistor_trips.items():
        if not transistors > 0:
            raise ModelError(f"transistor trip {transistors} at dropout {dropout} V is not a current")
        errors.append((dropout, abs(model_trips[dropout] - transistors) / transistors * 100))
    dropout, error = worst(sorted(errors))
    return error, dropout


def relative_sigma(values):
    values = list(values)
    if len(values) < 2:
        raise ModelError("a spread needs two values or more")
    mean = statistics.fmean(values)
    if mean == 0:
        raise ModelError("a spread about a zero mean")
    return statistics.stdev(values) / abs(mean)


# Logs

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def number(name, word):
    try:
        value = float(word)
    except ValueError:
        raise ModelError(f"{name} = {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} = {word}")
    return value


def read_figures(text, names):
    """Each name's value from 'name = number' lines; repeats must agree."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        value = number(name, word)
        if name in found and not math.isclose(found[name], value, rel_tol=1e-6, abs_tol=1e-18):
            raise ModelError(f"{name} is printed as {found[name]:g} and as {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("no value for " + ", ".join(missing))
    return found


def check_log(text, where):
    problems = [line.strip() for line in text.splitlines() if NGSPICE_ERRORS.search(line)]
    problems += [line.strip() for line in text.splitlines() if line.rstrip().endswith("failed!")]
    if problems:
        raise ModelError(f"{where}: " + "; ".join(problems[:3]))


def pwl_points(bench_text, source="Iload"):
    for line in bench_text.splitlines():
        words = line.split()
        if words and words[0].lower() == source.lower():
            match = re.search(r"pwl\s*\(([^)]*)\)", line, re.I)
            if not match:
                raise ModelError(f"{source} is not a PWL source")
            numbers = [spice_number(word) for word in match.group(1).split()]
            if len(numbers) < 4 or len(numbers) % 2:
                raise ModelError(f"{source} has a PWL of {len(numbers)} numbers")
            return list(zip(numbers[0::2], numbers[1::2]))
    raise ModelError(f"no source {source}")


def ramp_at(points, current):
    """Slope of the first rising PWL segment that spans the current, in A/s."""
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        if i1 > i0 and i0 <= current <= i1 and t1 > t0:
            return (i1 - i0) / (t1 - t0)
    raise ModelError(f"no rising ramp passes {current * 1e3:g} mA")


# Netlists

def devices(body):
    found = []
    for words in body:
        index = next((i for i, word in enumerate(words) if word.lower().startswith(KIT)), None)
        if index is not None and words[0][0].lower() == "x":
            found.append(Device(words[0], tuple(words[1:index]), words[index], " ".join(words[index + 1:]), 1))
    return found


def matching(found, model, *nodes):
    """Kit devices of this model whose first terminals are these nets."""
    wanted = [node.lower() for node in nodes]
    return [device for device in found if device.model.lower() == KIT + model
            and [node.lower() for node in device.nodes[:len(wanted)]] == wanted]


def one_kind(found, what):
    if not found:
        raise ModelError(f"no {what} in the netlist")
    if len({(device.model, device.parameters) for device in found}) != 1:
        raise ModelError(f"the {what} devices differ in size")
    return found


def subckt_ports(path, name):
    for raw in Path(path).read_text().splitlines():
        words = raw.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise ModelError(f"{path}: no subcircuit {name}")


def ladder_subckt(netlist):
    """The V/I converter's resistors, which must join its feedback node to VSS."""
    resistors = [device for device in devices(subcircuit_lines(netlist, "nowel_vi"))
                 if "__res_" in device.model.lower()]
    if not resistors:
        raise ModelError(f"{netlist}: nowel_vi holds no kit resistor")

    # fb must reach VSS through the resistors alone
    reached, frontier = {"fb"}, ["fb"]
    while frontier:
        node = frontier.pop()
        for device in resistors:
            ends = [end.lower() for end in device.nodes[:2]]
            if node in ends:
                other = ends[1] if ends[0] == node else ends[0]
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
    if "vss" not in reached:
        raise ModelError(f"{netlist}: the ladder does not join fb to VSS")

    return resistors


def probe_top(netlist):
    """The top level with a 0 V source between the V/I output and the mirror input."""
    body = subcircuit_lines(TOP, "nowel")
    ports = subckt_ports(TOP, "nowel")
    vi_port = [port.lower() for port in subckt_ports(netlist, "nowel_vi")].index("iout")
    core_port = [port.lower() for port in subckt_ports(netlist, "nowel_core")].index("iin")
    vi = [words for words in body if words[-1].lower() == "nowel_vi"]
    core = [words for words in body if words[-1].lower() == "nowel_core"]
    if len(vi) != 1 or len(core) != 1:
        raise ModelError(f"{TOP}: expected one V/I converter and one core")
    net = vi[0][1 + vi_port]
    if core[0][1 + core_port].lower() != net.lower():
        raise ModelError(f"{TOP}: the V/I output {net} is not the mirror input")
    vi[0][1 + vi_port] = f"{net}_vi"
    lines = [f".subckt nowel {' '.join(ports)}"] + [" ".join(words) for words in body]
    return lines + [f"Viin {net}_vi {net} 0", ".ends", ""]


# Decks

def bench_circuit(path, header, netlist, top, parameters, title=None):
    """A bench's circuit part on the run's models and cells, without its control block."""
    text = Path(path).read_text()
    lines = text.splitlines()
    deck = [title or lines[0], f".include {header}"]
    deck += [f".param {name}={value:g}" for name, value in parameters.items()]
    deck += [f".include {netlist}", *top]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".control":
            break
        if words and words[0].lower() == ".include":
            target = words[1].strip("'\"")
            if not target.startswith("../cir/"):
                deck.append(f".include {(Path(path).parent / target).resolve()}")
            continue
        deck.append(line)
    return deck, text


def bench_deck(path, header, netlist, top, parameters):
    """The bench as it stands, on the run's models and cells."""
    circuit, text = bench_circuit(path, header, netlist, top, parameters)
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
    return "\n".join(circuit + lines[start:]) + "\n"


def control(lines, saved=None):
    """A control block. A save list also drops the noise vectors, so noise runs save everything."""
    chosen = ["save " + " ".join(saved)] if saved else []
    return [".control", "set num_threads=1", *chosen, *lines, ".endc", ".end", ""]


def prints(*names):
    return [f"print {name}" for name in names]


def ladder_deck(header, ladder, temp):
    """R at the corner, at three temperatures, and a segment's noise against a plain resistor."""
    segment = next(device for device in ladder if "high_po" in device.model.lower())
    lines = [f"* NOWEL ladder alone, {temp:g} C", f".include {header}", *ladder_lines(ladder),
             "Vladder top_src 0 0.5",
             "Rsource top_src top 1k",
             "Vmeter top fb 0",
             "XLADDER fb 0 nowel_ladder",
             "",
             "* one segment and a plain resistor of its value, each fed 1 uA",
             "Ikit 0 kit dc 1u ac 1",
             segment.line("XSEGMENT", ("kit", "0", "0")),
             "Iplain 0 plain dc 1u ac 1",
             "Rplain plain 0 1k",
             ""]
    steps = ["op",
             "let ladder_ohm = v(fb) / i(vmeter)",
             "let segment_ohm = v(kit) / 1u",
             *prints("ladder_ohm", "segment_ohm"),
             "alter rplain = $&segment_ohm",
             f"dc temp {LADDER_TEMPS[0]:g} {LADDER_TEMPS[-1]:g} 1",
             "let r_temp = v(fb) / i(vmeter)"]
    for index, value in enumerate(LADDER_TEMPS):
        steps.append(f"meas dc ladder_ohm_t{index} find r_temp at={value:g}")
    steps += ["noise v(kit) Ikit lin 3 1meg 2meg 1",
              "let kit_density = noise1.onoise_spectrum[0]",
              "print kit_density",
              "noise v(plain) Iplain lin 3 1meg 2meg 1",
              "let plain_density = noise3.onoise_spectrum[0]",
              "print plain_density"]
    return "\n".join(lines + control(steps))


def ladder_lines(ladder):
    return [".subckt nowel_ladder fb VSS", *[device.line(device.name, device.nodes) for device in ladder],
            ".ends", ""]


HOLD_FIGURES = ("i_ref", "conductance", "i_in", "v_fb", "v_vref", "v_gate", "v_db13", "v_tail", "vos")


def hold_deck(header, netlist, top, vdd, dropout):
    """SNS held about OUT with the sense and pass units off: I_REF, V/I and comparator offset."""
    out = vdd - dropout
    half = vdd / 2
    lines = [f"* NOWEL blocks with SNS held at OUT, dropout {dropout:g} V",
             f".include {header}",
             f".param dropout={dropout:g}",
             f".include {netlist}",
             *top,
             f".include {ENV}",
             "Vpvin pvin 0 {vdd}",
             "xrefs pvin 0 vref ibias bench_refs",
             "Vpd pd 0 0",
             "Rvalid flag_valid 0 100k",
             "",
             "* pass and sense units off, OUT held at vdd - dropout",
             "Vctrl ctrl_src 0 {vdd}",
             "Rctrl ctrl_src ctrl 1k",
             "Vout out_src 0 {vdd - dropout}",
             "Rout out_src out 1",
             "xdut pvin 0 ctrl out vref ibias pd flag_valid flag nowel",
             "",
             "* SNS through 1 kohm, read on its own 0 V source",
             f"Vsns sns_src 0 {out:.6g}",
             "Rsns sns_src sns_probe 1k",
             "Vprobe sns_probe xdut.xcore.sns 0",
             ""]
    sns, raw = "v(xdut.xcore.sns)", "v(xdut.xcore.xcomp_raw)"
    saved = ["v(out)", sns, raw, "i(vprobe)", "i(v.xdut.viin)", "v(xdut.xvi.fb)", "v(vref)",
             "v(xdut.iref)", "v(xdut.xcore.xmirror_db13)", "v(xdut.xcore.xcomp_tail)"]
    steps = [f"dc Vsns {out - HOLD_SPAN_V:.6g} {out + HOLD_SPAN_V:.6g} {HOLD_STEP_V:g}",
             f"let diff = {sns} - v(out)",
             "let probe_slope = deriv(i(vprobe)) / deriv(diff)",
             "meas dc i_ref find i(vprobe) when diff=0 cross=1",
             "meas dc conductance find probe_slope when diff=0 cross=1",
             "meas dc i_in find i(v.xdut.viin) when diff=0 cross=1",
             "meas dc v_fb find v(xdut.xvi.fb) when diff=0 cross=1",
             "meas dc v_vref find v(vref) when diff=0 cross=1",
             "meas dc v_gate find v(xdut.iref) when diff=0 cross=1",
             "meas dc v_db13 find v(xdut.xcore.xmirror_db13) when diff=0 cross=1",
             "meas dc v_tail find v(xdut.xcore.xcomp_tail) when diff=0 cross=1",
             f"meas dc switch_src when {raw}={half:.6g} cross=1",
             *prints(*HOLD_FIGURES[:-1]),
             f"let switch_low = switch_src - {SWITCH_SPAN_V:g}",
             f"let switch_high = switch_src + {SWITCH_SPAN_V:g}",
             f"dc Vsns $&switch_low $&switch_high {SWITCH_STEP_V:g}",
             f"let diff = {sns} - v(out)",
             f"meas dc vos find diff when {raw}={half:.6g} cross=1",
             "print vos"]
    return "\n".join(lines + control(steps, saved))


CORE_FIGURES = ("i_bal_core", "sensitivity_core", "i_in_core", "v_ctrl_core", "v_out_core")


def core_dc_deck(header, netlist, dropout, expected):
    """The core bench in DC with FLAG_VALID low: the load at which SNS equals OUT, and dV/dI there."""
    circuit, _ = bench_circuit(CORE_BENCH, header, netlist, [], {"dropout": dropout},
                               f"* NOWEL core bench in DC, dropout {dropout:g} V")
    low, high = expected * (1 - BALANCE_SPAN), expected * (1 + BALANCE_SPAN)
    step = (high - low) / (BALANCE_POINTS - 1)
    saved = ["v(out)", "v(xcore.sns)", "v(ctrl)", "i(viin)"]
    steps = [f"dc Iload {low:.6g} {high:.6g} {step:.6g}",
             "let diff = v(xcore.sns) - v(out)",
             "let slope = deriv(diff)",
             "meas dc i_bal_core when diff=0 cross=1",
             "meas dc sensitivity_core find slope at=i_bal_core",
             "meas dc i_in_core find i(viin) at=i_bal_core",
             "meas dc v_ctrl_core find v(ctrl) at=i_bal_core",
             "meas dc v_out_core find v(out) at=i_bal_core",
             *prints(*CORE_FIGURES)]
    return "\n".join(circuit + control(steps, saved))


def noise_deck(header, netlist, dropout, load):
    """Noise at the comparator's first stage with the load at the static trip, and its gain from SNS."""
    circuit, _ = bench_circuit(TRIP_BENCH, header, netlist, [f".include {TOP}"], {"dropout": dropout},
                               f"* NOWEL threshold noise, dropout {dropout:g} V")
    circuit = [f"Iload load 0 dc {load:.6g}" if line.split()[:1] == ["Iload"] else line for line in circuit]
    circuit += ["* test current into SNS, the noise input", "Itest 0 xenv.xdut.xcore.sns dc 0 ac 1", ""]
    low, high = NOISE_BAND_HZ
    sns, d2 = "v(xenv.xdut.xcore.sns)", "v(xenv.xdut.xcore.xcomp_d2)"
    steps = [f"ac lin 1 {low:g} {low:g}",
             f"let stage_gain = abs({d2}) / abs({sns} - v(out))",
             "print stage_gain",
             f"noise {d2} Itest dec {NOISE_POINTS_PER_DECADE} {low:g} {high:g} 1",
             "setplot noise2",
             "print all"]
    return "\n".join(circuit + control(steps))


def mismatch_header(header_text):
    """The run's header with the kit's mismatch on and a fixed seed."""
    switched, count = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*\d+\s*$", ".param MC_MM_SWITCH=1",
                              header_text, flags=re.M | re.I)
    if count != 1:
        raise ModelError(f"the header sets MC_MM_SWITCH {count} times, expected once")
    seeded, count = re.subn(r"^\.option\s+seed\s*=.*$", f".option seed={MISMATCH_SEED}", switched,
                            flags=re.M | re.I)
    if count != 1:
        raise ModelError(f"the header sets the seed {count} times, expected once")
    return seeded


@dataclass
class CoreParts:
    sense: Device
    mirror_unit: Device
    mirror_inputs: int
    mirror_outputs: int
    pair: list
    load: list
    tail_units: int


def core_parts(netlist):
    """The matching-critical devices of the core as the run simulates it, found by their nets."""
    found = devices(subcircuit_lines(netlist, "nowel_core"))
    sense = one_kind(matching(found, "pfet_01v8", "sns", "CTRL", "PVIN"), "sense unit")
    if len(sense) != 1:
        raise ModelError(f"expected one sense unit, found {len(sense)}")
    inputs = one_kind(matching(found, "nfet_01v8", "xmirror_dbi", "IIN", "VSS"), "mirror input")
    finger = one_kind(matching(found, "nfet_01v8", "xmirror_db13", "IIN", "VSS"), "finger 13")
    unit = (finger[0].model, finger[0].parameters)
    outputs = [device for device in matching(found, "nfet_01v8")
               if device.nodes[1].lower() == "iin" and (device.model, device.parameters) == unit
               and device.nodes[0].lower() not in ("xmirror_dbi", "vss")]
    if (inputs[0].model, inputs[0].parameters) != unit:
        raise ModelError("the mirror input units differ from the output units")
    pair = one_kind(matching(found, "nfet_01v8", "xcomp_d1", "sns", "xcomp_tail"), "comparator pair")
    other = one_kind(matching(found, "nfet_01v8", "xcomp_d2", "OUT", "xcomp_tail"), "comparator pair")
    load = one_kind(matching(found, "pfet_01v8_lvt", "xcomp_d1", "xcomp_d1", "PVIN"), "comparator load")
    tail = one_kind(matching(found, "nfet_01v8", "xcomp_tail", "BN", "VSS"), "comparator tail")
    if len(pair) != len(other):
        raise ModelError("the comparator pair's sides have unequal fingers")
    return CoreParts(sense[0], finger[0], len(inputs), len(outputs), pair, load, len(tail))


def mismatch_deck(header, netlist, ladder, parts, points):
    """Seeded copies of each matching-critical part, all solved in one operating point."""
    lines = ["* NOWEL mismatch copies", f".include {header}", f".include {netlist}", f".include {ENV}",
             *ladder_lines(ladder), "Vpvin pvin 0 {vdd}", ""]
    reads = {}

    # V/I converters on one master bias, each into a diode like the mirror input
    lines += ["xrefs pvin 0 vref ibi bench_refs", "XBIAS pvin 0 ibi bn bp ncas pcas nowel_bias"]
    for k in range(VI_COPIES):
        lines += [f"XVI{k} pvin 0 vref bp pcas iout{k} fgate{k} fold{k} nowel_vi",
                  f"Vvi{k} iout{k} vi_load{k} 0",
                  parts.mirror_unit.line(f"XVILOAD{k}", (f"vi_load{k}", f"vi_load{k}", "0", "0"),
                                         multiplier=parts.mirror_inputs)]
    reads["vi"] = [f"i(vvi{k})" for k in range(VI_COPIES)]

    # ladders at 0.5 V
    lines += ["", "Vladder ladder_top 0 0.5"]
    for k in range(LADDER_COPIES):
        lines += [f"Vld{k} ladder_top ladder{k} 0", f"XLD{k} ladder{k} 0 nowel_ladder"]
    reads["ladder"] = [f"i(vld{k})" for k in range(LADDER_COPIES)]

    # mirror units at the macro's gate and finger drain
    first = points[DROPOUTS[0]]
    lines += ["", f"Vmirror_gate mirror_gate 0 {first.v_gate:.6g}",
              f"Vmirror_drain mirror_drain 0 {first.v_db13:.6g}"]
    for k in range(MIRROR_COPIES):
        lines += [f"Vmu{k} mirror_drain mu{k} 0",
                  parts.mirror_unit.line(f"XMU{k}", (f"mu{k}", "mirror_gate", "0", "0"))]
    reads["mirror"] = [f"i(vmu{k})" for k in range(MIRROR_COPIES)]

    # per dropout: sense units at the balance gate and OUT, comparator sides as diodes at half the tail
    side_current = parts.tail_units * BN_UNIT_UA / 2
    for dropout, point in points.items():
        t = tag(dropout)
        lines += ["", f"Vctrl_{t} ctrl_{t} 0 {point.v_ctrl:.6g}",
                  f"Vdrain_{t} drain_{t} 0 {point.v_out:.6g}",
                  f"Vtail_{t} tail_{t} 0 {point.v_tail:.6g}"]
        for k in range(SENSE_COPIES):
            lines += [f"Vsu_{t}_{k} su_{t}_{k} drain_{t} 0",
                      parts.sense.line(f"XSU_{t}_{k}", (f"su_{t}_{k}", f"ctrl_{t}", "pvin", "pvin"))]
        for k in range(COMPARATOR_COPIES):
            pair, load = f"cp_{t}_{k}", f"cl_{t}_{k}"
            lines += [f"Ipair_{t}_{k} pvin {pair} {side_current:g}u",
                      f"Iload_{t}_{k} {load} 0 {side_current:g}u"]
            lines += [device.line(f"XCP_{t}_{k}_{f}", (pair, pair, f"tail_{t}", "0"))
                      for f, device in enumerate(parts.pair)]
            lines += [device.line(f"XCL_{t}_{k}_{f}", (load, load, "pvin", "pvin"))
                      for f, device in enumerate(parts.load)]
        reads[f"sense_{t}"] = [f"i(vsu_{t}_{k})" for k in range(SENSE_COPIES)]
        reads[f"pair_{t}"] = [f"v(cp_{t}_{k})" for k in range(COMPARATOR_COPIES)]
        reads[f"load_{t}"] = [f"v(cl_{t}_{k})" for k in range(COMPARATOR_COPIES)]
        reads[f"gm_pair_{t}"] = [f"@m.xcp_{t}_0_{f}.m{device.model}[gm]" for f, device in enumerate(parts.pair)]
        reads[f"gm_load_{t}"] = [f"@m.xcl_{t}_0_{f}.m{device.model}[gm]" for f, device in enumerate(parts.load)]

    steps = ["op"]
    for group, vectors in reads.items():
        for index, vector in enumerate(vectors):
            steps += [f"let {group}_{index} = {vector}", f"print {group}_{index}"]
    text = "\n".join(lines + [""] + control(steps))
    return text, reads


def mismatch_spread(values, reads, parts):
    """Sigmas of the terms from the copies, per dropout."""
    def group(name):
        return [values[f"{name}_{index}"] for index in range(len(reads[name]))]

    vi = relative_sigma(group("vi"))
    ladder = relative_sigma(group("ladder"))
    mirror_unit = relative_sigma(group("mirror"))
    mirror = mirror_sigma(mirror_unit, parts.mirror_inputs, parts.mirror_outputs)
    spreads = {}
    for dropout in DROPOUTS:
        t = tag(dropout)
        offset = pair_offset_sigma(statistics.stdev(group(f"pair_{t}")), statistics.stdev(group(f"load_{t}")),
                                   sum(group(f"gm_pair_{t}")), sum(group(f"gm_load_{t}")))
        sense = sense_sigma(relative_sigma(group(f"sense_{t}")))
        spreads[dropout] = Spread(vi=vi, mirror=mirror, sense=sense, comp_offset=offset)
    return spreads, {"ladder": ladder, "mirror_unit": mirror_unit, "vi": vi}


# Noise

NOISE_LINE = re.compile(r"^onoise_total(?:\.m\.(\S+)\.m" + KIT + r"\w+|_r\.(\S+))\s*=\s*(\S+)\s*$", re.I)
NOISE_GROUPS = ("sense", "pass", "sns_resistor", "mirror", "comparator", "ladder", "vi", "bias", "dummy", "bench")


def core_groups(netlist):
    """Noise group of each extracted core device, by the nets it touches."""
    groups = {}
    for device in devices(subcircuit_lines(netlist, "nowel_core")):
        nets = [node.lower() for node in device.nodes]
        if len(set(nets)) == 1:
            group = "dummy"
        elif "__res_" in device.model.lower() or "rsw" in nets:
            group = "sns_resistor"
        elif nets[1] == "ctrl":
            group = "sense" if nets[0] == "sns" else "pass"
        elif any(net in ("iin", "ncas") or net.startswith("xmirror_") for net in nets):
            group = "mirror"
        else:
            group = "comparator"
        groups[device.name.lower()] = group
    return groups


def noise_group(path, core):
    path = path.lower()
    if not path.startswith("xenv.xdut."):
        return "bench"
    inner = path.removeprefix("xenv.xdut.")
    block, _, rest = inner.partition(".")
    if block == "xcore":
        name = rest.split(".")[0]
        if name not in core:
            raise ModelError(f"noise source {path} is no device of the core")
        return core[name]
    if block == "xvi":
        return "ladder" if rest.startswith(("xrl", "xrg")) else "vi"
    if block == "xpass":
        return "pass"
    if block in ("xbias", "xpd"):
        return "bias"
    raise ModelError(f"noise source {path} is in no known block")


def noise_by_group(log, core):
    """Output noise in V rms at the comparator's first stage, summed in power by group."""
    power = {group: 0.0 for group in NOISE_GROUPS}
    total = None
    for line in log.splitlines():
        stripped = line.strip()
        if stripped.startswith("onoise_total ") or stripped.startswith("onoise_total="):
            total = number("onoise_total", stripped.split("=")[1].strip())
            continue
        match = NOISE_LINE.match(stripped)
        if not match:
            continue
        path = match.group(1) or match.group(2)
        if match.group(2) and re.search(r"_(thermal|1overf)$", path):
            continue
        value = number(path, match.group(3))
        power[noise_group(path.rsplit(".", 1)[0] if match.group(2) else path, core)] += value ** 2
    if total is None:
        raise ModelError("the noise run printed no onoise_total")
    summed = math.sqrt(sum(power.values()))
    if not math.isclose(summed, total, rel_tol=1e-3):
        raise ModelError(f"device noise sums to {summed:g} V against onoise_total {total:g} V")
    return {group: math.sqrt(value) for group, value in power.items()}, total


def load_noise(v_rms, stage_gain, sensitivity):
    """Noise at the first stage, referred to its input and then to the load current."""
    return v_rms / stage_gain / sensitivity


# Runs

@dataclass
class Run:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float
    seconds: float = 0.0
    count: int = 0

    def simulate(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        started = time.monotonic()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.seconds += time.monotonic() - started
        self.count += 1
        log = result.stdout
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise ModelError(f"ngspice exit code {result.returncode} on {deck}")
        check_log(log, deck.name)
        return log


def environment():
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                "SIGNOFF_TEMP"):
        value = os.environ.get(key)
        if not value:
            raise ModelError(f"{key} is not set; the model runs as a signoff command bench")
        values[key] = value
    header, netlist = Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path} does not exist")
    folder = Path(values["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return Run(header.resolve(), netlist.resolve(), folder.resolve(), values["SIGNOFF_CORNER"],
               float(values["SIGNOFF_VDD"]), float(values["SIGNOFF_TEMP"]))


def tag(dropout):
    return f"{dropout:g}".replace(".", "p")


LADDER_FIGURES = ("ladder_ohm", "segment_ohm", "ladder_ohm_t0", "ladder_ohm_t1", "ladder_ohm_t2",
                  "kit_density", "plain_density")


def ladder_figures(run, ladder):
    figures = read_figures(run.simulate("ladder", ladder_deck(run.header, ladder, run.temp)), LADDER_FIGURES)
    ratio = figures["kit_density"] / figures["plain_density"]
    if not ratio >= LEAST_RESISTOR_NOISE:
        raise ModelError(f"a ladder segment makes {ratio:.2f} of a plain resistor's noise, "
                         "so the poly resistor models are silent")
    out = {"ladder_kohm": figures["ladder_ohm"] / 1e3, "resistor_noise_ratio": ratio}
    values = [figures[f"ladder_ohm_t{index}"] for index in range(len(LADDER_TEMPS))]
    for temp, value in zip(LADDER_TEMPS, values):
        out[f"ladder_kohm_{'m' if temp < 0 else ''}{abs(temp):g}c"] = value / 1e3
    (cold, typical, hot), (t_cold, t_typical, t_hot) = values, LADDER_TEMPS
    out["ladder_tc_cold_ppm"] = (typical / cold - 1) / (t_typical - t_cold) * 1e6
    out["ladder_tc_hot_ppm"] = (hot / typical - 1) / (t_hot - t_typical) * 1e6
    return figures["ladder_ohm"], out


@dataclass
class Point:
    """Block figures at one dropout."""
    terms: Terms
    transistors: float
    v_ctrl: float
    v_out: float
    v_tail: float
    v_gate: float
    v_db13: float
    conductance_off: float


def dropout_point(run, top, ladder_ohm, dropout):
    hold = read_figures(run.simulate(f"hold_{tag(dropout)}",
                                     hold_deck(run.header, run.netlist, top, run.vdd, dropout)), HOLD_FIGURES)
    mirror_ratio = hold["i_ref"] / hold["i_in"]

    # sense-to-pass ratio and slope from the core bench in DC, then the lag on its ramp
    core = read_figures(run.simulate(f"core_tran_{tag(dropout)}",
                                     bench_deck(CORE_BENCH, run.header, run.netlist, [], {"dropout": dropout})),
                        ("i_trip", "i_in"))
    expected = PASS_UNITS * mirror_ratio * core["i_in"]
    core.update(read_figures(run.simulate(f"core_dc_{tag(dropout)}",
                                          core_dc_deck(run.header, run.netlist, dropout, expected)), CORE_FIGURES))
    core_static = core["i_bal_core"] + hold["vos"] / core["sensitivity_core"]
    lag = (core["i_trip"] - core_static) / ramp_at(pwl_points(CORE_BENCH.read_text()), core["i_trip"])

    # whole circuit on the ramp
    trip = read_figures(run.simulate(f"trip_{tag(dropout)}",
                                     bench_deck(TRIP_BENCH, run.header, run.netlist, [f".include {TOP}"],
                                                {"dropout": dropout})), ("trip_ma",))["trip_ma"] * 1e-3

    terms = Terms(ladder_ohm=ladder_ohm,
                  vref=hold["v_vref"],
                  vi_offset=hold["v_fb"] - hold["v_vref"],
                  fold_ratio=hold["i_in"] * ladder_ohm / hold["v_fb"],
                  mirror_ratio=mirror_ratio,
                  pass_to_sense=core["i_bal_core"] / (mirror_ratio * core["i_in_core"]),
                  comp_offset=hold["vos"],
                  sensitivity=core["sensitivity_core"],
                  ramp=ramp_at(pwl_points(TRIP_BENCH.read_text()), PASS_UNITS * mirror_ratio * hold["i_in"]),
                  lag=lag)
    return Point(terms, trip, core["v_ctrl_core"], core["v_out_core"], hold["v_tail"], hold["v_gate"],
                 hold["v_db13"], hold["conductance"])


def noise_figures(run, points):
    core = core_groups(run.netlist)
    out = {}
    for dropout, point in points.items():
        terms = point.terms
        log = run.simulate(f"noise_{tag(dropout)}",
                           noise_deck(run.header, run.netlist, dropout, terms.balance + terms.offset_shift))
        gain = read_figures(log, ("stage_gain",))["stage_gain"]
        groups, _ = noise_by_group(log, core)
        detector = math.sqrt(sum(value ** 2 for group, value in groups.items() if group != "bench"))
        out[f"noise_ua_rms_{tag(dropout)}"] = load_noise(detector, gain, terms.sensitivity) * 1e6
        for group, value in groups.items():
            if value > 0:
                out[f"noise_{group}_ua_{tag(dropout)}"] = load_noise(value, gain, terms.sensitivity) * 1e6
        out[f"comparator_gain_{tag(dropout)}"] = gain
    return out


def mismatch_figures(run, ladder, parts, points):
    header = run.folder / "header_mismatch.spice"
    header.write_text(mismatch_header(run.header.read_text()))
    text, reads = mismatch_deck(header, run.netlist, ladder, parts, points)
    names = [f"{group}_{index}" for group, vectors in reads.items() for index in range(len(vectors))]
    return mismatch_spread(read_figures(run.simulate("mismatch", text), names), reads, parts)


def run_model(run):
    top = probe_top(run.netlist)
    ladder = ladder_subckt(run.netlist)
    parts = core_parts(run.netlist)
    ladder_ohm, out = ladder_figures(run, ladder)
    points = {dropout: dropout_point(run, top, ladder_ohm, dropout) for dropout in DROPOUTS}
    out.update(noise_figures(run, points))
    spreads, shared = mismatch_figures(run, ladder, parts, points)
    return points, spreads, shared, parts, out


def report(run, points, spreads, shared, parts, out):
    models = {dropout: point.terms.trip for dropout, point in points.items()}
    transistors = {dropout: point.transistors for dropout, point in points.items()}
    error, where = agreement(models, transistors)
    print(f"NOWEL model at corner {run.corner}, PV_IN {run.vdd:g} V, {run.temp:g} C")
    print(f"{'dropout V':>10}{'model mA':>10}{'transistors mA':>16}{'error %':>9}{'3 sigma mA':>12}")
    for dropout, point in points.items():
        sigma = trip_sigma(point.terms, spreads[dropout])
        print(f"{dropout:>10g}{models[dropout] * 1e3:>10.4f}{transistors[dropout] * 1e3:>16.4f}"
              f"{abs(models[dropout] - transistors[dropout]) / transistors[dropout] * 100:>9.3f}"
              f"{3 * sigma * 1e3:>12.4f}")
    print(f"Worst at {where:g} V. The 3 sigma is predicted from the terms' spreads. "
          "The noise figures are estimates from .noise at the static trip.")

    figures = {"error_pct": error}
    for dropout, point in points.items():
        terms, spread, t = point.terms, spreads[dropout], tag(dropout)
        sigma = trip_sigma(terms, spread)
        figures.update({
            f"model_trip_ma_{t}": terms.trip * 1e3,
            f"trip_ma_{t}": point.transistors * 1e3,
            f"i_in_ua_{t}": terms.i_in * 1e6,
            f"vi_offset_mv_{t}": terms.vi_offset * 1e3,
            f"fold_ratio_{t}": terms.fold_ratio,
            f"mirror_ratio_{t}": terms.mirror_ratio,
            f"i_ref_ua_{t}": terms.i_ref * 1e6,
            f"pass_to_sense_{t}": terms.pass_to_sense,
            f"balance_ma_{t}": terms.balance * 1e3,
            f"sensitivity_mv_per_ua_{t}": terms.sensitivity * 1e-3,
            f"mv_per_pct_{t}": terms.sensitivity * terms.balance / 100 * 1e3,
            f"sns_conductance_off_us_{t}": point.conductance_off * 1e6,
            f"comp_offset_mv_{t}": terms.comp_offset * 1e3,
            f"offset_shift_ua_{t}": terms.offset_shift * 1e6,
            f"lag_ns_{t}": terms.lag * 1e9,
            f"lag_shift_ua_{t}": terms.lag_shift * 1e6,
            f"sigma_sense_pct_{t}": spread.sense * 100,
            f"sigma_comp_offset_mv_{t}": spread.comp_offset * 1e3,
            f"sigma_trip_ma_{t}": sigma * 1e3,
            f"trip_3sigma_ma_{t}": 3 * sigma * 1e3,
        })
    figures.update({"sigma_vi_pct": shared["vi"] * 100,
                    "sigma_ladder_pct": shared["ladder"] * 100,
                    "sigma_mirror_unit_pct": shared["mirror_unit"] * 100,
                    "sigma_mirror_pct": spreads[DROPOUTS[0]].mirror * 100,
                    "mirror_units_in": parts.mirror_inputs,
                    "mirror_units_out": parts.mirror_outputs})
    figures.update(out)
    figures["noise_ua_rms"] = max(out[f"noise_ua_rms_{tag(dropout)}"] for dropout in DROPOUTS)
    figures["model_simulations"] = run.count
    print(f"{run.count} ngspice runs took {run.seconds:.0f} s.")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        run = environment()
        report(run, *run_model(run))
    except SweepError as error:
        print(f"nowel_model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
