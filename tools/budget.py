#!/usr/bin/env python3
"""NOWEL supply current by block, with the load held below its trip as in the quiet bench."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cir" / "nowel.spice"
BENCH = ROOT / "bench" / "quiet.sp"

TOP_CELL = "nowel"
SUPPLY_PIN = "PVIN"
OUTPUT_PIN = "OUT"
MASTER_PIN = "IBIAS"

# Bias lines read at the hold, by their port names on the bias block
BIAS_CELL = "nowel_bias"
LINE_PORTS = ("BN", "BP", "NCAS", "PCAS")

# Comparator devices on BN, found in the core by their connections
CORE_CELL = "nowel_core"
KIT_NFET = "sky130_fd_pr__nfet_01v8"

# The blocks must account for the macro's VSS current to this
TOLERANCE_NA = 5.0

DEFAULT_DROPOUT = 0.2

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
NGSPICE_ERRORS = re.compile(
    r"^\s*error\b|could not find a valid modelname|simulation interrupted|"
    r"no simulations run|doanalyses:|aborted|singular matrix|timestep too small",
    re.IGNORECASE,
)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class BudgetError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    body: list


# Netlist reading

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BudgetError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_subckts(text):
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BudgetError(f"subcircuit {words[1]} opens inside {current.name}")
            if len(words) < 2:
                raise BudgetError("a .subckt line without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise BudgetError(".ends without a subcircuit")
            cells[current.name.lower()] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise BudgetError(f"subcircuit {current.name} is never closed")
    return cells


def instance_parts(line):
    """Name, nodes and cell of an X line."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise BudgetError(f"instance line too short: {line}")
    return words[0], words[1:-1], words[-1]


def instances(body):
    return [instance_parts(line) for line in body if line[0].lower() == "x"]


# Metered top level

def block_name(instance):
    return instance[1:].lower() if instance[0].lower() == "x" else instance.lower()


def metered_top(top, cells):
    """The top level with each block's PVIN, and OUT where it has one, through its own 0 V source,
    and IBIAS through one more. Returns its lines, the blocks and the top-level nets of the lines."""
    ports = [port.upper() for port in top.ports]
    for pin in (SUPPLY_PIN, MASTER_PIN, OUTPUT_PIN):
        if pin not in ports:
            raise BudgetError(f"the top level {top.name} has no {pin} port")
    supply_net = top.ports[ports.index(SUPPLY_PIN)]
    output_net = top.ports[ports.index(OUTPUT_PIN)]
    master_net = top.ports[ports.index(MASTER_PIN)]

    lines = [f".subckt {top.name} {' '.join(top.ports)}", f"Vmaster {master_net} master_in 0"]
    blocks, line_nets, master_seen, names = [], {}, False, {}
    for line in top.body:
        if line[0].lower() != "x":
            lines.append(line)
            continue
        name, nodes, cell = instance_parts(line)
        if cell.lower() not in cells:
            raise BudgetError(f"{name} is an instance of {cell}, which the netlist does not define")
        cell_ports = [port.upper() for port in cells[cell.lower()].ports]
        if len(cell_ports) != len(nodes):
            raise BudgetError(f"{name} has {len(nodes)} nodes and {cell} {len(cell_ports)} ports")
        block = block_name(name)
        if any(existing == block for existing, _ in blocks):
            raise BudgetError(f"two blocks are named {block}")
        if SUPPLY_PIN not in cell_ports:
            raise BudgetError(f"{name} ({cell}) has no {SUPPLY_PIN} port, so its current cannot be read")

        supply = cell_ports.index(SUPPLY_PIN)
        if nodes[supply].lower() != supply_net.lower():
            raise BudgetError(f"{name} takes {SUPPLY_PIN} from {nodes[supply]}, not from {supply_net}")
        nodes[supply] = f"supply_{block}"
        lines.append(f"Vsupply_{block} {supply_net} supply_{block} 0")

        has_output = OUTPUT_PIN in cell_ports
        if has_output:
            output = cell_ports.index(OUTPUT_PIN)
            if nodes[output].lower() != output_net.lower():
                raise BudgetError(f"{name} drives {OUTPUT_PIN} onto {nodes[output]}, not {output_net}")
            nodes[output] = f"output_{block}"
            lines.append(f"Voutput_{block} output_{block} {output_net} 0")

        for index, node in enumerate(nodes):
            if node.lower() == master_net.lower():
                nodes[index] = "master_in"
                master_seen = True

        if cell.lower() == BIAS_CELL:
            for port in LINE_PORTS:
                if port not in cell_ports:
                    raise BudgetError(f"{cell} has no {port} port")
                line_nets[port] = nodes[cell_ports.index(port)]

        names.setdefault(cell.lower(), name.lower())
        tail = " ".join(word for word in line.split() if "=" in word)
        lines.append(" ".join([name, *nodes, cell, tail]).rstrip())
        blocks.append((block, has_output))

    if not master_seen:
        raise BudgetError(f"no block of {top.name} takes {MASTER_PIN}")
    if set(line_nets) != set(LINE_PORTS):
        raise BudgetError(f"the top level has no {BIAS_CELL} instance")
    lines.append(f".ends {top.name}")
    return lines, blocks, line_nets, names


def comparator_devices(cells, cell=CORE_CELL, gate_port="BN", sink_port="CSOUT"):
    """Hierarchical paths, below the core, of the kit NMOS with the gate on BN and the source on
    VSS, split into the comparator tail and the stage sink (drain on CSOUT)."""
    if cell.lower() not in cells:
        raise BudgetError(f"the netlist does not define {cell}")
    core = cells[cell.lower()]
    found = {"tail": [], "sink": []}

    def walk(subckt, nets, path):
        for line in subckt.body:
            if line[0].lower() != "x":
                continue
            name, nodes, model = instance_parts(line)
            mapped = [nets.get(node.lower(), f"{path}.{node}".lower()) for node in nodes]
            if model.lower() in cells:
                child = cells[model.lower()]
                walk(child, dict(zip((port.lower() for port in child.ports), mapped)), f"{path}.{name.lower()}")
            elif model.lower() == KIT_NFET and len(mapped) == 4:
                drain, gate, source, _ = mapped
                if gate == gate_port.lower() and source == "vss":
                    kind = "sink" if drain == sink_port.lower() else "tail"
                    found[kind].append(f"{path}.{name.lower()}".lstrip("."))

    walk(core, {port.lower(): port.lower() for port in core.ports}, "")
    if not found["tail"] or not found["sink"]:
        raise BudgetError(f"{cell} holds no comparator tail or sink on {gate_port}")
    return found


# Deck

def instance_path(bench_lines, cells, target):
    """Dotted path from the bench's top level to the one instance of target."""
    paths = []

    def walk(lines, prefix, depth):
        for line in lines:
            if line[0].lower() != "x":
                continue
            name, _, cell = instance_parts(line)
            here = f"{prefix}{name.lower()}"
            if cell.lower() == target:
                paths.append(here)
            elif cell.lower() in cells and depth < 8:
                walk(cells[cell.lower()].body, here + ".", depth + 1)

    walk(bench_lines, "", 0)
    if len(paths) != 1:
        raise BudgetError(f"the bench holds {len(paths)} instances of {target}, not one")
    return paths[0]


def bench_parts(bench_text):
    """The circuit lines and the control lines of a deck, and its title."""
    lines = bench_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise BudgetError("the bench needs exactly one .control block")
    return lines[0], lines[1:starts[0]], lines[starts[0]:]


def hold_window(control):
    """The window of the bench's own VSS measure."""
    for line in control:
        match = re.match(r"\s*meas\s+tran\s+i_vss\s+avg\s+i\(vvss\)\s+from=(\S+)\s+to=(\S+)", line, re.I)
        if match:
            return match.groups()
    raise BudgetError("the bench has no 'meas tran i_vss avg i(vvss)' line")


def build_deck(header, netlist, top_text, bench_text, bench_dir, dropout):
    cells = parse_subckts(Path(netlist).read_text())
    top_cells = parse_subckts(top_text)
    if TOP_CELL not in top_cells:
        raise BudgetError(f"the top-level file does not define {TOP_CELL}")
    known = {**cells, **{name: cell for name, cell in top_cells.items() if name != TOP_CELL}}
    top_lines, blocks, line_nets, names = metered_top(top_cells[TOP_CELL], known)
    if CORE_CELL not in names:
        raise BudgetError(f"the top level has no {CORE_CELL} instance")
    comparator = comparator_devices(cells)

    title, circuit, control = bench_parts(bench_text)
    window = hold_window(control)
    deck = [title, f".include {header}"]
    if not re.search(r"^\s*\.param\s+dropout\s*=", Path(header).read_text(), re.I | re.M):
        deck.append(f".param dropout={dropout:g}")
    deck += [f".include {netlist}", *top_lines]
    included = []
    for line in circuit:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip("'\"")
            if Path(target).name == "nowel.spice":
                continue
            path = (Path(bench_dir) / target).resolve()
            deck.append(f".include {path}")
            included.append(path.read_text())
            continue
        deck.append(line)

    env_cells = {}
    for text in included:
        env_cells.update(parse_subckts(text))
    bench_top = [line for line in logical_lines("\n".join(circuit)) if not line.startswith(".")]
    macro = instance_path(bench_top, {**env_cells, **known}, TOP_CELL)

    saves = [f"i(v.{macro}.vsupply_{block})" for block, _ in blocks]
    saves += [f"i(v.{macro}.voutput_{block})" for block, output in blocks if output]
    saves += [f"i(v.{macro}.vmaster)"] + [f"v({macro}.{net})" for net in line_nets.values()]
    start, stop = window
    measures = []
    for block, output in blocks:
        measures.append(f"meas tran supply_{block} avg i(v.{macro}.vsupply_{block}) from={start} to={stop}")
        if output:
            measures.append(f"meas tran output_{block} avg i(v.{macro}.voutput_{block}) from={start} to={stop}")
    measures.append(f"meas tran master_in avg i(v.{macro}.vmaster) from={start} to={stop}")
    for port, net in line_nets.items():
        measures.append(f"meas tran line_{port.lower()} avg v({macro}.{net}) from={start} to={stop}")

    # device currents at the last point of the hold
    for kind, paths in comparator.items():
        terms = " + ".join(f"@m.{macro}.{names[CORE_CELL]}.{path}.m{KIT_NFET}[id]" for path in paths)
        measures.append(f"let comparator_{kind} = {terms}")
        measures.append(f"print comparator_{kind}")
    measures.append("print i_vss")

    edited = []
    for line in control:
        if line.strip().lower().startswith("save "):
            line = f"{line} {' '.join(saves)}"
        if line.strip().lower() == ".endc":
            edited += measures
        edited.append(line)
    if not any(line.strip().lower().startswith("save ") for line in control):
        raise BudgetError("the bench's control block has no save line")
    return "\n".join(deck + edited) + "\n", blocks


# Figures

def read_values(log, names):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BudgetError(f"{match.group(1)} is printed as {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetError("the run printed no " + ", ".join(missing))
    return found


def budget(values, blocks):
    """Each block's current in uA (PVIN in, less OUT out), the master bias, their sum and what is
    left of the VSS current."""
    figures = {}
    for block, output in blocks:
        current = values[f"supply_{block}"] - (values[f"output_{block}"] if output else 0.0)
        figures[f"{block}_ua"] = current * 1e6
    figures["master_ua"] = values["master_in"] * 1e6
    figures["sum_ua"] = sum(figures.values())
    figures["vss_ua"] = values["i_vss"] * 1e6
    figures["unaccounted_na"] = (figures["vss_ua"] - figures["sum_ua"]) * 1e3
    for port in LINE_PORTS:
        figures[f"{port.lower()}_v"] = values[f"line_{port.lower()}"]
    figures["tail_ua"] = values["comparator_tail"] * 1e6
    figures["sink_ua"] = values["comparator_sink"] * 1e6
    return figures


def check(figures, tolerance_na=TOLERANCE_NA):
    if abs(figures["unaccounted_na"]) > tolerance_na:
        raise BudgetError(f"the blocks sum to {figures['sum_ua']:.4f} uA against {figures['vss_ua']:.4f} uA "
                          f"at VSS, {figures['unaccounted_na']:.1f} nA apart")
    for name in ("vss_ua", "master_ua", "tail_ua", "sink_ua"):
        if not figures[name] > 0:
            raise BudgetError(f"{name} is {figures[name]:g}, not a current into the macro")


def names_for(blocks):
    names = [f"supply_{block}" for block, _ in blocks]
    names += [f"output_{block}" for block, output in blocks if output]
    names += ["master_in", "i_vss", "comparator_tail", "comparator_sink"]
    names += [f"line_{port.lower()}" for port in LINE_PORTS]
    return names


# Run

def run(header, netlist, folder, dropout, top=TOP, bench=BENCH, ngspice="ngspice"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text, blocks = build_deck(Path(header).resolve(), Path(netlist).resolve(), Path(top).read_text(),
                              Path(bench).read_text(), Path(bench).resolve().parent, dropout)
    deck = folder / "budget.sp"
    deck.write_text(text)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (folder / "budget.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if NGSPICE_ERRORS.search(line)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit code {result.returncode}"
        raise BudgetError(f"ngspice failed on {deck} ({detail})")
    figures = budget(read_values(log, names_for(blocks)), blocks)
    check(figures)
    return figures, blocks


def report(figures, blocks, corner, dropout):
    print(f"NOWEL supply current by block at {corner}, dropout {dropout:g} V, load held as in the quiet bench")
    for block, _ in blocks:
        print(f"  {block:8s} {figures[f'{block}_ua']:9.4f} uA")
    print(f"  {'IBIAS':8s} {figures['master_ua']:9.4f} uA")
    print(f"  {'sum':8s} {figures['sum_ua']:9.4f} uA, VSS {figures['vss_ua']:.4f} uA")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def parse_args(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", help="model header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="corner name for the report (default $SIGNOFF_CORNER)")
    parser.add_argument("--dropout", type=float, help="dropout in V (default $SIGNOFF_DROPOUT, else 0.2)")
    parser.add_argument("--top", default=str(TOP), help="top-level netlist")
    parser.add_argument("--bench", default=str(BENCH), help="bench deck whose hold is used")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    corner = args.corner or os.environ.get("SIGNOFF_CORNER", "?")
    dropout = args.dropout
    if dropout is None:
        dropout = float(os.environ.get("SIGNOFF_DROPOUT", DEFAULT_DROPOUT))
    try:
        for label, value in (("model header", header), ("netlist", netlist), ("run folder", folder)):
            if not value:
                raise BudgetError(f"no {label}; run as a signoff command bench or give it")
        for path in (header, netlist, args.top, args.bench):
            if not Path(path).is_file():
                raise BudgetError(f"{path} does not exist")
        figures, blocks = run(header, netlist, folder, dropout, args.top, args.bench)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    report(figures, blocks, corner, dropout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
