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

from delay import BN_UNIT_UA, Device, crossing, read_waveforms, spice_number, subcircuit_lines, worst  # noqa: E402
from gmid import NGSPICE_ERRORS, SPICEINIT, SweepError  # noqa: E402


TOP = ROOT / "cir" / "nowel.spice"
TRIP_BENCH = ROOT / "bench" / "trip.sp"
CORE_BENCH = ROOT / "bench" / "core.sp"
ENV = ROOT / "bench" / "env.inc"

# The trip rows' dropouts
DROPOUTS = (0.2, 0.6)
PASS_UNITS = 1000

# Hold sweep of SNS about OUT: coarse for I_REF, fine at the comparator's switch
HOLD_SPAN_V = 0.02
HOLD_STEP_V = 0.002
SWITCH_SPAN_V = 0.002
SWITCH_STEP_V = 0.0002

# Conductance sweep of SNS about OUT with the sense unit on
SLOPE_SPAN_V = 0.01
SLOPE_STEP_V = 0.002

# C_SNS is read far below the node's own corner (G / 2 pi C, about 6 MHz), where Y = G + jwC holds
# and Im(Y) / w is the capacitance that a slow ramp charges. The host loop adds to it near 1.6 MHz.
CAPACITANCE_HZ = 10e3
CONDUCTANCE_TOLERANCE = 0.02

# The V/I converter's own ladder, V_fb / I_ladder, must match the ladder deck to this share
LADDER_TOLERANCE = 1e-3

# Comparator ramp: FLAG_VALID rises at 0.5 us, then SNS ramps from 30 mV below the switch
RAMP_START_S = 1e-6
RAMP_LEAD_V = 0.03
RAMP_AFTER_S = 300e-9
RAMP_STEP_S = 0.5e-9
RAMP_SOURCE_OHM = 100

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
    conductance: float
    capacitance: float
    comp_delay: float
    ramp: float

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
    def sensitivity(self):
        return 1 / (self.pass_to_sense * self.conductance)

    @property
    def offset_shift(self):
        return self.comp_offset / self.sensitivity

    @property
    def sns_delay(self):
        return self.capacitance / self.conductance

    @property
    def lag(self):
        return self.sns_delay + self.comp_delay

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


# Terms from the block runs

def ladder_terms(figures):
    """R at the corner and its temperature coefficients from the ladder deck."""
    ratio = figures["kit_density"] / figures["plain_density"]
    if not ratio >= LEAST_RESISTOR_NOISE:
        raise ModelError(f"a ladder segment makes {ratio:.2f} of a plain resistor's noise, "
                         "so the poly resistor models are silent")
    out = {"ladder_kohm": figures["ladder_ohm"] / 1e3, "resistor_noise_ratio": ratio}
    values = [figures[f"ladder_ohm_t{index}"] for index in range(len(LADDER_TEMPS))]
    for temp, value in zip(LADDER_TEMPS, values):
        out[f"ladder_kohm_{temp_label(temp)}"] = value / 1e3
    (cold, typical, hot), (t_cold, t_typical, t_hot) = values, LADDER_TEMPS
    out["ladder_tc_cold_ppm"] = (typical / cold - 1) / (t_typical - t_cold) * 1e6
    out["ladder_tc_hot_ppm"] = (hot / typical - 1) / (t_hot - t_typical) * 1e6
    return figures["ladder_ohm"], out


def temp_label(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp):g}c"


def ptat_terms(figures, ladder_ohm, vref):
    """The V/I offset over temperature, and the drift of I_IN that it leaves with the ladder's R(T).

    ladder_ohm holds R at LADDER_TEMPS. I_IN(T) / I_IN(27 C) = (VREF + V_os(T)) / R(T), over its
    value at 27 C; the fold ratio is taken as flat.
    """
    offsets = [figures[f"vi_offset_t{index}"] for index in range(len(LADDER_TEMPS))]
    if len(ladder_ohm) != len(LADDER_TEMPS) or not all(value > 0 for value in ladder_ohm):
        raise ModelError(f"the ladder at {len(LADDER_TEMPS)} temperatures is {ladder_ohm}")
    currents = [(vref + offset) / value for offset, value in zip(offsets, ladder_ohm)]
    typical = LADDER_TEMPS.index(27.0)
    out = {}
    for temp, offset, current in zip(LADDER_TEMPS, offsets, currents):
        out[f"vi_offset_mv_{temp_label(temp)}"] = offset * 1e3
        if temp != 27.0:
            out[f"i_in_drift_pct_{temp_label(temp)}"] = (current / currents[typical] - 1) * 100
    (cold, middle, hot), (t_cold, t_middle, t_hot) = offsets, LADDER_TEMPS
    out["vi_offset_tc_cold_uv_per_k"] = (middle - cold) / (t_middle - t_cold) * 1e6
    out["vi_offset_tc_hot_uv_per_k"] = (hot - middle) / (t_hot - t_middle) * 1e6
    return out


def vi_terms(figures):
    """I_IN, the V/I offset, the fold ratio and the V/I converter's own ladder."""
    if not figures["i_ladder"] > 0 or not figures["i_in"] > 0:
        raise ModelError(f"the V/I converter carries {figures['i_ladder']:g} A in its ladder and "
                         f"{figures['i_in']:g} A out")
    return {"i_in": figures["i_in"],
            "vref": figures["v_vref"],
            "vi_offset": figures["v_fb"] - figures["v_vref"],
            "fold_ratio": figures["i_in"] / figures["i_ladder"],
            "ladder_ohm": figures["v_fb"] / figures["i_ladder"]}


def ladder_disagreement(ladder_ohm, vi):
    """The V/I converter's ladder against the ladder deck's, as a share."""
    return vi["ladder_ohm"] / ladder_ohm - 1


def check_ladder(ladder_ohm, vi):
    share = ladder_disagreement(ladder_ohm, vi)
    if abs(share) > LADDER_TOLERANCE:
        raise ModelError(f"the V/I converter's ladder is {vi['ladder_ohm'] / 1e3:.2f} kohm against "
                         f"{ladder_ohm / 1e3:.2f} kohm from the ladder deck ({share * 100:+.2f} %)")


def zero_bracket(diff):
    """Index of the first point past which SNS - OUT has risen through zero."""
    for k in range(1, len(diff)):
        if diff[k - 1] <= 0 < diff[k]:
            return k
    raise ModelError(f"SNS - OUT does not rise through zero over {diff[0] * 1e3:.2f} to {diff[-1] * 1e3:.2f} mV")


def at_zero(diff, values):
    k = zero_bracket(diff)
    share = -diff[k - 1] / (diff[k] - diff[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def slope_at_zero(diff, values):
    k = zero_bracket(diff)
    return (values[k] - values[k - 1]) / (diff[k] - diff[k - 1])


def hold_terms(coarse, switch, vdd):
    """M, the comparator's offset and the core's bias points, SNS held with the sense unit off."""
    diff = coarse["diff"]
    i_ref = at_zero(diff, coarse["i(vprobe)"])
    i_in = at_zero(diff, coarse["i(viin)"])
    if not i_in > 0 or not i_ref > 0:
        raise ModelError(f"the held core takes {i_in:g} A at IIN and gives {i_ref:g} A at SNS")
    offset = crossing(switch["diff"], switch["v(xcore.xcomp_raw)"], vdd / 2, True,
                      switch["diff"][0], switch["diff"][-1])
    return {"mirror_ratio": i_ref / i_in,
            "i_in_core": i_in,
            "i_ref_core": i_ref,
            "conductance_off": slope_at_zero(diff, coarse["i(vprobe)"]),
            "comp_offset": offset,
            "v_gate": at_zero(diff, coarse["v(iin)"]),
            "v_tail": at_zero(diff, coarse["v(xcore.xcomp_tail)"]),
            "v_db13": at_zero(diff, coarse["v(xcore.xmirror_db13)"])}


def ratio_terms(figures):
    """N from the pass units' current over the sense unit's, SNS held at OUT and the mirror off."""
    sense, load = figures["i_sense"], figures["i_load"]
    if not 0 < sense < load:
        raise ModelError(f"the sense unit gives {sense:g} A with the load at {load:g} A")
    return {"pass_to_sense": (load - sense) / sense, "i_sense": sense, "i_mirror_off": figures["i_mirror"]}


def slope_terms(sweep, figures):
    """G and C_SNS at the held point, with the sense unit and the mirror on."""
    diff = sweep["diff"]
    conductance = slope_at_zero(diff, sweep["i(vprobe)"])
    capacitance = figures["c_sns"]
    if not conductance > 0:
        raise ModelError(f"SNS has a conductance of {conductance:g} S")
    if not capacitance > 0:
        raise ModelError(f"SNS is not capacitive at {CAPACITANCE_HZ:g} Hz (Im(Y) / w = {capacitance:g} F)")
    if abs(figures["g_sns"] / conductance - 1) > CONDUCTANCE_TOLERANCE:
        raise ModelError(f"SNS conducts {figures['g_sns']:g} S at {CAPACITANCE_HZ:g} Hz and "
                         f"{conductance:g} S in DC")
    return {"conductance": conductance, "capacitance": capacitance,
            "v_ctrl": at_zero(diff, sweep["v(ctrl)"]), "v_out": at_zero(diff, sweep["v(out)"])}


def comparator_delay(waves, comp_offset, vdd, start):
    """From SNS - OUT passing the offset on its ramp to FLAG passing half PV_IN."""
    end = waves["time"][-1]
    sns = crossing(waves["time"], waves["diff"], comp_offset, True, start, end)
    flag = crossing(waves["time"], waves["v(flag)"], vdd / 2, True, start, end)
    delay = flag - sns
    if not delay > 0:
        raise ModelError(f"FLAG rises {-delay * 1e9:.1f} ns before SNS reaches the comparator's offset")
    return delay


def build_terms(ladder_ohm, vi, hold, ratio, slope, comp_delay, ramp):
    terms = Terms(ladder_ohm=ladder_ohm,
                  vref=vi["vref"],
                  vi_offset=vi["vi_offset"],
                  fold_ratio=vi["fold_ratio"],
                  mirror_ratio=hold["mirror_ratio"],
                  pass_to_sense=ratio["pass_to_sense"],
                  comp_offset=hold["comp_offset"],
                  conductance=slope["conductance"],
                  capacitance=slope["capacitance"],
                  comp_delay=comp_delay,
                  ramp=ramp)
    if not terms.lag > 0:
        raise ModelError(f"the lag is {terms.lag * 1e9:.1f} ns")
    return terms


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


def metered_vi(netlist):
    """nowel_vi from the run's netlist with a 0 V source between fb and its ladder."""
    ladder = {device.name.lower() for device in ladder_subckt(netlist)}
    lines = [f".subckt nowel_vi_metered {' '.join(subckt_ports(netlist, 'nowel_vi'))}"]
    for words in subcircuit_lines(netlist, "nowel_vi"):
        if words[0].lower() in ladder:
            words = ["fb_ladder" if word.lower() == "fb" else word for word in words]
        lines.append(" ".join(words))
    return lines + ["Vladder fb fb_ladder 0", ".ends", ""]


def vi_blocks(netlist):
    """The top level's V/I converter, master bias and power-down switches, and the V/I output net."""
    body = subcircuit_lines(TOP, "nowel")
    kept = [list(words) for words in body if words[-1].lower() in ("nowel_vi", "nowel_bias", "nowel_pd")]
    vi = [words for words in kept if words[-1].lower() == "nowel_vi"]
    if len(kept) != 3 or len(vi) != 1:
        raise ModelError(f"{TOP}: expected one V/I converter, master bias and power-down block")
    output = vi[0][1 + [port.lower() for port in subckt_ports(netlist, "nowel_vi")].index("iout")]
    vi[0][-1] = "nowel_vi_metered"
    return [" ".join(words) for words in kept], output


def mirror_diode(parts, node, prefix):
    """The mirror input's units, repeated, as one diode from node to ground."""
    return [parts.mirror_unit.line(f"{prefix}_{k}", (node, node, "0", "0"), multiplier=1)
            for k in range(parts.mirror_inputs)]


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


def edited(circuit, drop, add):
    """A bench circuit without the named elements, which it must hold, and with more lines."""
    names = {name.lower() for name in drop}
    found = {line.split()[0].lower() for line in circuit if line.split()}
    missing = sorted(names - found)
    if missing:
        raise ModelError("the bench has no " + ", ".join(missing))
    kept = [line for line in circuit if not (line.split() and line.split()[0].lower() in names)]
    return kept + ["", *add, ""]


def core_circuit(header, netlist, dropout, title):
    return bench_circuit(CORE_BENCH, header, netlist, [], {"dropout": dropout}, title)[0]


def control(lines, saved=None):
    """A control block. A save list also drops the noise vectors, so noise runs save everything."""
    chosen = ["save " + " ".join(saved)] if saved else []
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *chosen, *lines,
            ".endc", ".end", ""]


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


VI_FIGURES = ("i_in", "i_ladder", "v_fb", "v_vref")


PTAT_FIGURES = tuple(f"vi_offset_t{index}" for index in range(len(LADDER_TEMPS)))


def vi_circuit(header, netlist, parts, title):
    blocks, output = vi_blocks(netlist)
    return [title,
             f".include {header}", f".include {netlist}", f".include {ENV}", *metered_vi(netlist),
             "Vpvin pvin 0 {vdd}",
             "Vvss vss 0 0",
             "Vpd pd 0 0",
             "xrefs pvin 0 vref ibias bench_refs",
             *blocks,
             "",
             "* the mirror input's units as a diode, read through its own 0 V source",
             f"Viin {output} diode 0",
             *mirror_diode(parts, "diode", "XDIODE"),
             ""]


def vi_deck(header, netlist, parts):
    """The V/I converter on the master bias and the bench's VREF, into a diode like the mirror input."""
    lines = vi_circuit(header, netlist, parts, "* NOWEL V/I converter and master bias into a mirror input diode")
    steps = ["op",
             "let i_in = i(viin)",
             "let i_ladder = i(v.xvi.vladder)",
             "let v_fb = v(xvi.fb)",
             "let v_vref = v(vref)",
             *prints(*VI_FIGURES)]
    return "\n".join(lines + control(steps))


def ptat_deck(header, netlist, parts):
    """The V/I converter's offset, ladder top against VREF, swept over temperature at the corner."""
    lines = vi_circuit(header, netlist, parts, "* NOWEL V/I converter offset over temperature")
    steps = [f"dc temp {LADDER_TEMPS[0]:g} {LADDER_TEMPS[-1]:g} 1",
             "let offset = v(xvi.fb) - v(vref)"]
    for index, value in enumerate(LADDER_TEMPS):
        steps += [f"meas dc vi_offset_t{index} find offset at={value:g}", f"print vi_offset_t{index}"]
    return "\n".join(lines + control(steps))


SNS, RAW = "v(xcore.sns)", "v(xcore.xcomp_raw)"
HOLD_VECTORS = ("diff", "i(vprobe)", "i(viin)", "v(iin)", "v(xcore.xcomp_tail)", "v(xcore.xmirror_db13)")
SWITCH_VECTORS = ("diff", RAW)


def held_core(header, netlist, dropout, source, ohm, title):
    """The core bench with the pass and sense units off, OUT held, and SNS driven from source."""
    circuit = core_circuit(header, netlist, dropout, title)
    return edited(circuit, ("xhost", "Vload", "Iload"), [
        "* pass and sense units off, OUT held at vdd - dropout",
        "Vctrl ctrl_src 0 {vdd}",
        "Rctrl ctrl_src ctrl 1k",
        "Vout out_src 0 {vdd - dropout}",
        "Rout out_src out 1",
        "",
        "* SNS driven through its source resistance and read on a 0 V source",
        f"Vsns sns_src 0 {source}",
        f"Rsns sns_src sns_probe {ohm:g}",
        "Vprobe sns_probe xcore.sns 0"])


def hold_deck(header, netlist, vdd, dropout, files):
    """SNS swept about OUT with the sense unit off: I_REF, then the comparator's switch."""
    out = vdd - dropout
    circuit = held_core(header, netlist, dropout, f"{out:.6g}", 1e3,
                        f"* NOWEL core with SNS held at OUT, dropout {dropout:g} V")
    coarse, switch = files
    saved = ["v(out)", SNS, RAW, "i(vprobe)", "i(viin)", "v(iin)", "v(xcore.xcomp_tail)",
             "v(xcore.xmirror_db13)", "v(flag_valid)"]
    steps = [f"dc Vsns {out - HOLD_SPAN_V:.6g} {out + HOLD_SPAN_V:.6g} {HOLD_STEP_V:g}",
             f"let diff = {SNS} - v(out)",
             f"wrdata {coarse} " + " ".join(HOLD_VECTORS),
             f"meas dc switch_src when {RAW}={vdd / 2:.6g} cross=1",
             f"let switch_low = switch_src - {SWITCH_SPAN_V:g}",
             f"let switch_high = switch_src + {SWITCH_SPAN_V:g}",
             "print switch_high",
             f"dc Vsns $&switch_low $&switch_high {SWITCH_STEP_V:g}",
             f"let diff = {SNS} - v(out)",
             f"wrdata {switch} " + " ".join(SWITCH_VECTORS)]
    return "\n".join(circuit + control(steps, saved))


COMPARATOR_VECTORS = ("diff", "v(flag)")


def ramp_source(vdd, dropout, comp_offset, slope):
    """PWL that holds SNS below the switch until FLAG_VALID is high, then ramps it past."""
    start = vdd - dropout + comp_offset - RAMP_LEAD_V
    stop = float(f"{RAMP_START_S + RAMP_LEAD_V / slope + RAMP_AFTER_S:.6g}")
    end = start + slope * (stop - RAMP_START_S)
    return f"PWL(0 {start:.6g} {RAMP_START_S:.6g} {start:.6g} {stop:.6g} {end:.6g})", stop


def comparator_deck(header, netlist, vdd, dropout, comp_offset, slope, data):
    """SNS ramped at S times the trip bench's load ramp, with the sense unit off."""
    source, stop = ramp_source(vdd, dropout, comp_offset, slope)
    circuit = held_core(header, netlist, dropout, source, RAMP_SOURCE_OHM,
                        f"* NOWEL comparator on a ramp at SNS, dropout {dropout:g} V")
    steps = [f"tran {RAMP_STEP_S:g} {stop:.6g} 0 {RAMP_STEP_S:g}",
             f"let diff = {SNS} - v(out)",
             f"wrdata {data} " + " ".join(COMPARATOR_VECTORS)]
    return "\n".join(circuit + control(steps, ["v(out)", SNS, "v(flag)"])), stop


RATIO_FIGURES = ("i_sense", "i_load", "i_mirror")


def ratio_deck(header, netlist, dropout, load):
    """The core bench with the mirror input at VSS and SNS tied to OUT through a 0 V source."""
    circuit = core_circuit(header, netlist, dropout, f"* NOWEL sense-to-pass ratio, dropout {dropout:g} V")
    circuit = edited(circuit, ("xrefs", "Iload"), [
        "* mirror input at VSS, so the mirror carries nothing",
        "Riin iin_src 0 1k",
        f"Iload load 0 {load:.6g}",
        "",
        "* SNS at OUT, the sense unit's current read on its own 0 V source",
        "Vprobe xcore.sns out 0"])
    steps = ["op",
             "let i_sense = i(vprobe)",
             "let i_load = i(vload)",
             "let i_mirror = i(viin)",
             *prints(*RATIO_FIGURES)]
    return "\n".join(circuit + control(steps))


SLOPE_VECTORS = ("diff", "i(vprobe)", "v(ctrl)", "v(out)")
SLOPE_FIGURES = ("g_sns", "c_sns")


def slope_deck(header, netlist, vdd, dropout, load, data):
    """The core bench with its load at the balance and SNS swept about OUT, then its admittance."""
    out = vdd - dropout
    circuit = core_circuit(header, netlist, dropout, f"* NOWEL conductance at SNS, dropout {dropout:g} V")
    circuit = edited(circuit, ("Iload",), [
        f"Iload load 0 {load:.6g}",
        "",
        "* SNS driven through 1 kohm and read on a 0 V source",
        f"Vsns sns_src 0 {out:.6g} ac 1",
        "Rsns sns_src sns_probe 1k",
        "Vprobe sns_probe xcore.sns 0"])
    steps = [f"dc Vsns {out - SLOPE_SPAN_V:.6g} {out + SLOPE_SPAN_V:.6g} {SLOPE_STEP_V:g}",
             f"let diff = {SNS} - v(out)",
             f"wrdata {data} " + " ".join(SLOPE_VECTORS),
             f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
             f"let admittance = i(vprobe) / {SNS}",
             "let g_sns = real(admittance)",
             f"let c_sns = imag(admittance) / {2 * math.pi * CAPACITANCE_HZ:.9g}",
             *prints(*SLOPE_FIGURES)]
    return "\n".join(circuit + control(steps, ["v(out)", SNS, "i(vprobe)", "v(ctrl)"]))


def noise_deck(header, netlist, dropout, load):
    """Noise at the comparator's first stage with the load at the static trip, and its gain from SNS."""
    circuit, _ = bench_circuit(TRIP_BENCH, header, netlist, [f".include {TOP}"], {"dropout": dropout},
                               f"* NOWEL threshold noise, dropout {dropout:g} V")
    circuit = edited(circuit, ("Iload",), [f"Iload load 0 dc {load:.6g}",
                                           "* test current into SNS, the noise input",
                                           "Itest 0 xenv.xdut.xcore.sns dc 0 ac 1"])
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

    # mirror units at the held core's gate and finger drain
    first = points[DROPOUTS[0]]
    lines += ["", f"Vmirror_gate mirror_gate 0 {first.hold['v_gate']:.6g}",
              f"Vmirror_drain mirror_drain 0 {first.hold['v_db13']:.6g}"]
    for k in range(MIRROR_COPIES):
        lines += [f"Vmu{k} mirror_drain mu{k} 0",
                  parts.mirror_unit.line(f"XMU{k}", (f"mu{k}", "mirror_gate", "0", "0"))]
    reads["mirror"] = [f"i(vmu{k})" for k in range(MIRROR_COPIES)]

    # per dropout: sense units at the balance gate and OUT, comparator sides as diodes at half the tail
    side_current = parts.tail_units * BN_UNIT_UA / 2
    for dropout, point in points.items():
        t = tag(dropout)
        lines += ["", f"Vctrl_{t} ctrl_{t} 0 {point.slope['v_ctrl']:.6g}",
                  f"Vdrain_{t} drain_{t} 0 {point.slope['v_out']:.6g}",
                  f"Vtail_{t} tail_{t} 0 {point.hold['v_tail']:.6g}"]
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


def check_solver(log, where):
    """The noise run must use the sparse solver, since KLU breaks .noise."""
    if "Using SPARSE" not in log or "Using KLU" in log:
        raise ModelError(f"{where}: the noise analysis did not run on the sparse solver")


def noise_terms(log, core, sensitivity, t):
    """Threshold noise referred to the load, in total and by group, from one noise run."""
    check_solver(log, f"noise_{t}")
    gain = read_figures(log, ("stage_gain",))["stage_gain"]
    groups, _ = noise_by_group(log, core)
    detector = math.sqrt(sum(value ** 2 for group, value in groups.items() if group != "bench"))
    out = {f"noise_ua_rms_{t}": load_noise(detector, gain, sensitivity) * 1e6}
    for group, value in groups.items():
        if value > 0:
            out[f"noise_{group}_ua_{t}"] = load_noise(value, gain, sensitivity) * 1e6
    out[f"comparator_gain_{t}"] = gain
    return out


def worst_noise(out):
    """The larger of the dropouts' noise figures, and its dropout."""
    dropout, value = worst([(dropout, out[f"noise_ua_rms_{tag(dropout)}"]) for dropout in DROPOUTS])
    return value, dropout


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


def ladder_run(run, ladder):
    return ladder_terms(read_figures(run.simulate("ladder", ladder_deck(run.header, ladder, run.temp)),
                                     LADDER_FIGURES))


def vi_run(run, parts):
    return vi_terms(read_figures(run.simulate("vi", vi_deck(run.header, run.netlist, parts)), VI_FIGURES))


def ptat_run(run, parts, ladder_out, vref):
    ladder_ohm = [ladder_out[f"ladder_kohm_{temp_label(temp)}"] * 1e3 for temp in LADDER_TEMPS]
    figures = read_figures(run.simulate("ptat", ptat_deck(run.header, run.netlist, parts)), PTAT_FIGURES)
    return ptat_terms(figures, ladder_ohm, vref)


@dataclass
class Point:
    """Block figures at one dropout."""
    terms: Terms
    transistors: float
    hold: dict
    ratio: dict
    slope: dict


def dropout_point(run, ladder_ohm, vi, dropout):
    t = tag(dropout)
    trip_ramp = pwl_points(TRIP_BENCH.read_text())

    # mirror ratio and comparator offset, sense unit off
    files = (f"hold_{t}_coarse.dat", f"hold_{t}_switch.dat")
    log = run.simulate(f"hold_{t}", hold_deck(run.header, run.netlist, run.vdd, dropout, files))
    out = run.vdd - dropout
    coarse = read_waveforms(run.folder / files[0], "v-sweep", HOLD_VECTORS, out + HOLD_SPAN_V)
    # ngspice hands $&switch_high to the sweep with six digits
    stop = float(f"{read_figures(log, ('switch_high',))['switch_high']:.6g}")
    switch = read_waveforms(run.folder / files[1], "v-sweep", SWITCH_VECTORS, stop)
    hold = hold_terms(coarse, switch, run.vdd)

    # sense-to-pass ratio with the mirror off, load at the expected balance
    expected = PASS_UNITS * hold["mirror_ratio"] * vi["i_in"]
    ratio = ratio_terms(read_figures(run.simulate(f"ratio_{t}", ratio_deck(run.header, run.netlist, dropout,
                                                                          expected)), RATIO_FIGURES))

    # conductance and capacitance at SNS, load at the core bench's own balance
    load = ratio["pass_to_sense"] * hold["mirror_ratio"] * hold["i_in_core"]
    data = f"slope_{t}.dat"
    log = run.simulate(f"slope_{t}", slope_deck(run.header, run.netlist, run.vdd, dropout, load, data))
    sweep = read_waveforms(run.folder / data, "v-sweep", SLOPE_VECTORS, out + SLOPE_SPAN_V)
    slope = slope_terms(sweep, read_figures(log, SLOPE_FIGURES))

    # comparator delay on the ramp that SNS sees at the trip bench's load ramp
    ramp = ramp_at(trip_ramp, expected)
    sns_slope = ramp / (ratio["pass_to_sense"] * slope["conductance"])
    data = f"comparator_{t}.dat"
    text, stop = comparator_deck(run.header, run.netlist, run.vdd, dropout, hold["comp_offset"], sns_slope, data)
    run.simulate(f"comparator_{t}", text)
    waves = read_waveforms(run.folder / data, "time", COMPARATOR_VECTORS, stop)
    delay = comparator_delay(waves, hold["comp_offset"], run.vdd, RAMP_START_S)

    terms = build_terms(ladder_ohm, vi, hold, ratio, slope, delay, ramp)

    # whole circuit on the ramp
    trip = read_figures(run.simulate(f"trip_{t}",
                                     bench_deck(TRIP_BENCH, run.header, run.netlist, [f".include {TOP}"],
                                                {"dropout": dropout})), ("trip_ma",))["trip_ma"] * 1e-3
    return Point(terms, trip, hold, ratio, slope)


def noise_run(run, points):
    core = core_groups(run.netlist)
    out = {}
    for dropout, point in points.items():
        terms = point.terms
        log = run.simulate(f"noise_{tag(dropout)}",
                           noise_deck(run.header, run.netlist, dropout, terms.balance + terms.offset_shift))
        out.update(noise_terms(log, core, terms.sensitivity, tag(dropout)))
    return out


def mismatch_run(run, ladder, parts, points):
    header = run.folder / "header_mismatch.spice"
    header.write_text(mismatch_header(run.header.read_text()))
    text, reads = mismatch_deck(header, run.netlist, ladder, parts, points)
    names = [f"{group}_{index}" for group, vectors in reads.items() for index in range(len(vectors))]
    return mismatch_spread(read_figures(run.simulate("mismatch", text), names), reads, parts)


def run_model(run):
    ladder = ladder_subckt(run.netlist)
    parts = core_parts(run.netlist)
    ladder_ohm, out = ladder_run(run, ladder)
    vi = vi_run(run, parts)
    out["ladder_vi_kohm"] = vi["ladder_ohm"] / 1e3
    out["ladder_disagreement_pct"] = ladder_disagreement(ladder_ohm, vi) * 100
    check_ladder(ladder_ohm, vi)
    out.update(ptat_run(run, parts, out, vi["vref"]))
    points = {dropout: dropout_point(run, ladder_ohm, vi, dropout) for dropout in DROPOUTS}
    out.update(noise_run(run, points))
    spreads, shared = mismatch_run(run, ladder, parts, points)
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
            f"i_in_core_ua_{t}": point.hold["i_in_core"] * 1e6,
            f"mirror_ratio_{t}": terms.mirror_ratio,
            f"i_ref_ua_{t}": terms.i_ref * 1e6,
            f"pass_to_sense_{t}": terms.pass_to_sense,
            f"mirror_off_na_{t}": point.ratio["i_mirror_off"] * 1e9,
            f"balance_ma_{t}": terms.balance * 1e3,
            f"sns_conductance_us_{t}": terms.conductance * 1e6,
            f"sns_conductance_off_us_{t}": point.hold["conductance_off"] * 1e6,
            f"sensitivity_mv_per_ua_{t}": terms.sensitivity * 1e-3,
            f"mv_per_pct_{t}": terms.sensitivity * terms.balance / 100 * 1e3,
            f"comp_offset_mv_{t}": terms.comp_offset * 1e3,
            f"offset_shift_ua_{t}": terms.offset_shift * 1e6,
            f"sns_capacitance_ff_{t}": terms.capacitance * 1e15,
            f"sns_delay_ns_{t}": terms.sns_delay * 1e9,
            f"comp_delay_ns_{t}": terms.comp_delay * 1e9,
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
    figures["noise_ua_rms"] = worst_noise(out)[0]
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
