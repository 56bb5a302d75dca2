#!/usr/bin/env python3
"""gm/ID, current density, ft and gain tables of the NOWEL devices, swept in ngspice."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


# Kit devices, the lengths we size with and where the gate sweep starts.
# The native device's models only cover L 0.5 to 0.908 um, and it carries
# tens of uA at 0 V gate, so its sweep starts below zero.
DEVICES = {
    "nfet_01v8": ("n", [1.0, 4.0, 8.0], 0.0),
    "nfet_03v3_nvt": ("n", [0.5, 0.7, 0.9], -0.8),
    "pfet_01v8": ("p", [1.0, 4.0, 8.0], 0.0),
    "pfet_01v8_lvt": ("p", [1.0, 4.0, 8.0], 0.0),
}
LENGTH_RANGE = {
    "nfet_01v8": (0.15, 20.2),
    "nfet_03v3_nvt": (0.5, 0.908),
    "pfet_01v8": (0.15, 20.2),
    "pfet_01v8_lvt": (0.35, 20.2),
}
PREFIX = "sky130_fd_pr__"
DIFFUSION_LENGTH = 0.29

VGS_MAX = 1.8
VGS_STEP = 0.01
REFERENCE_WIDTH = 4.0
REFERENCE_CURRENT = 1e-6
GMID_POINTS = [20.0, 15.0, 10.0, 5.0]

# ngspice returns 0 after most of these, so its log is read too
NGSPICE_ERRORS = re.compile(
    r"^\s*error\b|could not find a valid modelname|simulation interrupted|"
    r"no simulations run|doanalyses:|aborted|singular matrix|timestep too small",
    re.IGNORECASE,
)

COLUMNS = ["w_um", "l_um", "vgs_v", "id_a", "gm_s", "gds_s", "cgg_f",
           "gm_id_per_v", "id_per_square_a", "ft_hz", "gain"]

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SweepError(Exception):
    pass


@dataclass
class Curve:
    device: str
    length: float
    width: float
    vgs: np.ndarray
    id: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    cgg: np.ndarray

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def id_per_square(self):
        return self.id / (self.width / self.length)

    @property
    def ft(self):
        return self.gm / (2 * math.pi * self.cgg)

    @property
    def gain(self):
        return self.gm / self.gds


def short_name(device):
    name = device.removeprefix(PREFIX)
    if name not in DEVICES:
        raise SweepError(f"unknown device {device}, expected one of {', '.join(DEVICES)}")
    return name


def length_tag(length):
    return f"{length:g}".replace(".", "p")


def vgs_grid(start=0.0, stop=VGS_MAX, step=VGS_STEP):
    count = int(round((stop - start) / step))
    if count < 4:
        raise SweepError(f"Vgs {start:g} to {stop:g} V in {step:g} V steps is too few points")
    return start + step * np.arange(count + 1)


# Deck

def instance_name(index):
    return f"xd{index}"


def device_vector(index, device, quantity):
    return f"@m.{instance_name(index)}.m{PREFIX}{device}[{quantity}]"


def build_deck(header, netlist, sweeps, corner, vds, vsb, width, data_files,
               stop=VGS_MAX, step=VGS_STEP):
    """Every device hangs off one gate source, so one .dc per sweep start covers the corner."""
    lines = [f"* gm/ID sweep of the kit devices, corner {corner}",
             f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")

    lines += ["",
              "Vgs gn 0 0",
              "Egp gp 0 gn 0 -1",
              f"Vbn bn 0 {-vsb if vsb else 0:g}",
              f"Vbp bp 0 {vsb:g}",
              ""]

    diffusion_area = width * DIFFUSION_LENGTH
    diffusion_perimeter = 2 * (width + DIFFUSION_LENGTH)
    for index, (device, length, start) in enumerate(sweeps):
        polarity = DEVICES[device][0]
        gate, body, drain = ("gn", "bn", vds) if polarity == "n" else ("gp", "bp", -vds)
        lines.append(f"Vd{index} d{index} 0 {drain:g}")
        lines.append(
            f"{instance_name(index).upper()} d{index} {gate} 0 {body} {PREFIX}{device} "
            f"W={width:g} L={length:g} ad={diffusion_area:g} as={diffusion_area:g} "
            f"pd={diffusion_perimeter:g} ps={diffusion_perimeter:g}")

    # Small-signal values come from the model's own operating point vectors.
    # BSIM4's cgg is the intrinsic part alone, so the overlap capacitances are
    # saved and added. At tt the sum matched the gate current of an AC run
    # within about 1 % on each of the four devices.
    saved = []
    analyses = []
    for start in sorted({sweep[2] for sweep in sweeps}):
        analyses.append(f"dc Vgs {start:g} {stop:g} {step:g}")
        for index, (device, length, first) in enumerate(sweeps):
            if first != start:
                continue
            vectors = [device_vector(index, device, q)
                       for q in ("gm", "gds", "cgg", "cgso", "cgdo", "cgbo")]
            saved += [f"vd{index}#branch"] + vectors
            analyses.append(f"wrdata {data_files[index]} i(vd{index}) " + " ".join(vectors))

    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(saved),
              *analyses,
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


# Parsing

def parse_sweep(path, device, length, width, grid):
    """Read one wrdata file into a Curve, or raise SweepError."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no data, the sweep of {device} L {length:g} did not finish")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"{path}: empty")
    names = lines[0]

    def column(suffix):
        found = [i for i, name in enumerate(names) if name.lower().endswith(suffix)]
        if len(found) != 1:
            raise SweepError(f"{path}: expected one column ending in {suffix}, header is {' '.join(names)}")
        return found[0]

    current = [i for i, name in enumerate(names) if name.lower().startswith("i(")]
    if len(current) != 1 or names[0].lower() != "v-sweep":
        raise SweepError(f"{path}: header is not v-sweep, i(...) and device vectors: {' '.join(names)}")
    index = {"vgs": 0, "i": current[0]}
    for quantity in ("gm", "gds", "cgg", "cgso", "cgdo", "cgbo"):
        index[quantity] = column(f"[{quantity}]")

    rows = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise SweepError(f"{path}, line {number}: {len(row)} fields, expected {len(names)}")
        try:
            rows.append([float(value) for value in row])
        except ValueError:
            raise SweepError(f"{path}, line {number}: not a number in {' '.join(row)}") from None
    data = np.array(rows).reshape(-1, len(names))

    if data.shape[0] != grid.size:
        raise SweepError(f"{path}: {data.shape[0]} points, expected {grid.size} (truncated sweep?)")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: NaN or infinite values")
    if not np.allclose(data[:, 0], grid, atol=1e-6):
        raise SweepError(f"{path}: the sweep column does not run {grid[0]:g} to {grid[-1]:g} V "
                         f"in {grid[1] - grid[0]:g} V steps")

    polarity = DEVICES[device][0]
    sign = -1.0 if polarity == "n" else 1.0
    cgg = data[:, index["cgg"]] + data[:, index["cgso"]] + data[:, index["cgdo"]] + data[:, index["cgbo"]]
    curve = Curve(device=device, length=length, width=width,
                  vgs=grid, id=sign * data[:, index["i"]],
                  gm=data[:, index["gm"]], gds=data[:, index["gds"]], cgg=cgg)
    check_curve(curve, path)
    return curve


def check_curve(curve, where):
    """Catch a wrong sign, a swapped column or a dead device before anything is written."""
    label = f"{where}: {curve.device} L {curve.length:g}"
    if np.any(curve.id <= 0):
        raise SweepError(f"{label}: drain current is zero or of the wrong sign "
                         f"at Vgs {curve.vgs[np.argmax(curve.id <= 0)]:.3f} V")
    if curve.id[-1] < 1e-7:
        raise SweepError(f"{label}: only {curve.id[-1]:.3g} A at full gate drive")
    if np.any(curve.gds <= 0) or np.any(curve.cgg <= 0):
        raise SweepError(f"{label}: gds or Cgg not positive")

    # The model's gm must match the slope of the swept current. Junction
    # leakage flattens the terminal current near Vgs 0, so only the upper
    # part of the curve is compared.
    slope = np.gradient(curve.id, curve.vgs)
    compared = curve.id > 1e-3 * curve.id[-1]
    compared[[0, -1]] = False
    error = np.abs(curve.gm[compared] / slope[compared] - 1)
    if error.size == 0 or np.max(error) > 0.1:
        worst = np.max(error) if error.size else float("nan")
        raise SweepError(f"{label}: gm differs from dID/dVgs by {100 * worst:.0f} %")


# Lookups

def at_current_density(curve, density):
    """Vgs and gm/ID, ft, gain where ID/(W/L) reaches density, or None outside the sweep."""
    current = curve.id_per_square
    above = np.nonzero(current >= density)[0]
    if above.size == 0 or above[0] == 0:
        return None
    k = above[0]
    share = (math.log(density) - math.log(current[k - 1])) / (math.log(current[k]) - math.log(current[k - 1]))
    vgs = curve.vgs[k - 1] + share * (curve.vgs[k] - curve.vgs[k - 1])
    return {
        "vgs": vgs,
        "gm_id": np.interp(vgs, curve.vgs, curve.gm_id),
        "ft": np.interp(vgs, curve.vgs, curve.ft),
        "gain": np.interp(vgs, curve.vgs, curve.gain),
    }


def at_gm_id(curve, target):
    """Point on the strong-inversion side where gm/ID falls to target, or None."""
    gm_id = curve.gm_id
    if gm_id[-1] >= target:
        return None
    for k in range(len(gm_id) - 2, -1, -1):
        if gm_id[k] >= target:
            share = (gm_id[k] - target) / (gm_id[k] - gm_id[k + 1])
            vgs = curve.vgs[k] + share * (curve.vgs[k + 1] - curve.vgs[k])
            log_density = np.interp(vgs, curve.vgs, np.log(curve.id_per_square))
            return {
                "vgs": vgs,
                "id_per_square": math.exp(log_density),
                "ft": np.interp(vgs, curve.vgs, curve.ft),
                "gain": np.interp(vgs, curve.vgs, curve.gain),
            }
    return None


# Output

def write_csv(path, curves):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for curve in curves:
            for k in range(curve.vgs.size):
                writer.writerow([
                    f"{curve.width:g}", f"{curve.length:g}",
                    f"{curve.vgs[k]:.4f}", f"{curve.id[k]:.6e}",
                    f"{curve.gm[k]:.6e}", f"{curve.gds[k]:.6e}", f"{curve.cgg[k]:.6e}",
                    f"{curve.gm_id[k]:.5g}", f"{curve.id_per_square[k]:.6e}",
                    f"{curve.ft[k]:.5g}", f"{curve.gain[k]:.5g}"])


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such table, run the sweep first")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise SweepError(f"{path}: not a gm/ID table")
        rows = [[float(value) for value in row] for row in reader]
    return np.array(rows)


def curves_from_table(path, device):
    data = read_csv(path)
    curves = {}
    for length in sorted(set(data[:, 1])):
        part = data[data[:, 1] == length]
        curves[length] = Curve(device=device, length=length, width=part[0, 0],
                               vgs=part[:, 2], id=part[:, 3], gm=part[:, 4],
                               gds=part[:, 5], cgg=part[:, 6])
    return curves


def format_value(value, pattern):
    return "-" if value is None else format(value, pattern)


def print_summary(curves, corner, vds):
    width = curves[0].width
    print(f"gm/ID tables at corner {corner}, |Vds| {vds:g} V, "
          f"operating point of {REFERENCE_CURRENT * 1e6:g} uA in W {width:g} um")
    heading = (f"{'device':<15}{'L':>5}{'|Vgs|':>8}{'gm/ID':>8}{'ft MHz':>9}{'gain':>8}"
               + "".join(f"{'J@' + format(g, 'g'):>10}" for g in GMID_POINTS))
    print(heading)
    print(" " * 53 + "uA per square at gm/ID")
    for curve in curves:
        point = at_current_density(curve, REFERENCE_CURRENT / (width / curve.length))
        cells = [f"{curve.device:<15}", f"{curve.length:>5g}"]
        if point:
            cells += [f"{point['vgs']:>8.3f}", f"{point['gm_id']:>8.1f}",
                      f"{point['ft'] / 1e6:>9.2f}", f"{point['gain']:>8.0f}"]
        else:
            cells += [f"{'-':>8}"] * 2 + [f"{'-':>9}", f"{'-':>8}"]
        for target in GMID_POINTS:
            found = at_gm_id(curve, target)
            cells.append(f"{format_value(found and found['id_per_square'] * 1e6, '.3g'):>10}")
        print("".join(cells))

    # figures for signoff, one per line
    for curve in curves:
        point = at_current_density(curve, REFERENCE_CURRENT / (width / curve.length))
        if point:
            name = f"{curve.device}_l{length_tag(curve.length)}"
            print(f"{name}_vgs_1u = {point['vgs']:.4f}")
            print(f"{name}_gmid_1u = {point['gm_id']:.3f}")


# Commands

def run_sweep(args):
    header = args.header or os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise SweepError("no model header, give --header or set SIGNOFF_HEADER")
    header = Path(header).resolve()
    if not header.is_file():
        raise SweepError(f"model header {header} does not exist")

    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        netlist = Path(netlist).resolve()
        if not netlist.is_file():
            raise SweepError(f"netlist {netlist} does not exist")

    corner = args.corner or os.environ.get("SIGNOFF_CORNER") or header.stem
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or "build/gmid").resolve()
    out.mkdir(parents=True, exist_ok=True)

    devices = [short_name(d) for d in (args.devices or DEVICES)]
    sweeps = []
    for device in devices:
        low, high = LENGTH_RANGE[device]
        start = DEVICES[device][2] if args.vgs_min is None else args.vgs_min
        for length in (args.lengths or DEVICES[device][1]):
            if not low <= length <= high:
                raise SweepError(f"{device} is modelled for L {low:g} to {high:g} um, not {length:g}")
            sweeps.append((device, length, start))
    # The gm check below compares against a finite difference, which steps
    # above 20 mV make too coarse in weak inversion.
    if not 0 < args.step <= 0.02:
        raise SweepError(f"Vgs step {args.step:g} V is outside 0 to 0.02 V")
    grids = {start: vgs_grid(start, args.vgs_max, args.step) for start in {s[2] for s in sweeps}}

    data_files = [out / f"{device}_l{length_tag(length)}_{corner}.dat" for device, length, _ in sweeps]
    for path in data_files:
        path.unlink(missing_ok=True)

    deck = out / f"gmid_{corner}.sp"
    deck.write_text(build_deck(header, netlist, sweeps, corner, args.vds, args.vsb,
                               args.width, [p.name for p in data_files],
                               args.vgs_max, args.step))
    (out / ".spiceinit").write_text(SPICEINIT)

    log = out / f"gmid_{corner}.log"
    result = subprocess.run([args.ngspice, "-b", deck.name], cwd=out,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    problems = [line.strip() for line in result.stdout.splitlines() if NGSPICE_ERRORS.search(line)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit code {result.returncode}"
        raise SweepError(f"ngspice failed at corner {corner} ({detail}), see {log}")

    curves = [parse_sweep(path, device, length, args.width, grids[start])
              for (device, length, start), path in zip(sweeps, data_files)]

    for device in devices:
        write_csv(out / f"{device}_{corner}.csv", [c for c in curves if c.device == device])

    print_summary(curves, corner, args.vds)
    return 0


def run_size(args):
    device = short_name(args.device)
    table = Path(args.table) / f"{device}_{args.corner}.csv"
    curves = curves_from_table(table, device)
    length = min(curves, key=lambda value: abs(value - args.length))
    if abs(length - args.length) > 1e-6:
        raise SweepError(f"{table} has L {', '.join(f'{x:g}' for x in curves)} um, not {args.length:g}")

    point = at_gm_id(curves[length], args.gm_id)
    if point is None:
        raise SweepError(f"gm/ID {args.gm_id:g} is outside the {device} L {length:g} sweep")

    width = args.current / point["id_per_square"] * length
    print(f"{device} L {length:g} um, gm/ID {args.gm_id:g}, ID {args.current:g} A at {args.corner}:")
    print(f"  W {width:.3g} um, |Vgs| {point['vgs']:.3f} V, ft {point['ft'] / 1e6:.3g} MHz, "
          f"gain {point['gain']:.0f} (table at W {curves[length].width:g} um)")
    if width < 0.42:
        print("  note: below the kit's least width of 0.42 um")
    return 0


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="gmid.py", description=__doc__)
    commands = parser.add_subparsers(dest="command")

    sweep = commands.add_parser("sweep", help="simulate and write the tables (default)")
    sweep.add_argument("--header", help="model header (default $SIGNOFF_HEADER)")
    sweep.add_argument("--netlist", help="project cells to include (default $SIGNOFF_NETLIST)")
    sweep.add_argument("--out", help="output folder (default $SIGNOFF_DIR, else build/gmid)")
    sweep.add_argument("--corner", help="corner name for the files (default $SIGNOFF_CORNER)")
    sweep.add_argument("--vds", type=float, default=0.9, help="|Vds| in V")
    sweep.add_argument("--vsb", type=float, default=0.0, help="|Vsb| in V")
    sweep.add_argument("--width", type=float, default=REFERENCE_WIDTH, help="W in um")
    sweep.add_argument("--lengths", type=float, nargs="+", help="L in um, for every device")
    sweep.add_argument("--devices", nargs="+", help="subset of " + ", ".join(DEVICES))
    sweep.add_argument("--vgs-min", type=float, help="|Vgs| sweep start in V, for every device")
    sweep.add_argument("--vgs-max", type=float, default=VGS_MAX)
    sweep.add_argument("--step", type=float, default=VGS_STEP)
    sweep.add_argument("--ngspice", default="ngspice")

    size = commands.add_parser("size", help="W for a gm/ID and a current, from a table")
    size.add_argument("device")
    size.add_argument("length", type=float, help="L in um")
    size.add_argument("gm_id", type=float, help="target gm/ID in 1/V")
    size.add_argument("current", type=float, help="ID in A")
    size.add_argument("--table", default="build/gmid", help="folder of the CSV tables")
    size.add_argument("--corner", default="tt")

    if not argv or argv[0] not in ("sweep", "size", "-h", "--help"):
        argv = ["sweep", *argv]
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(sys.argv[1:] if argv is None else argv)
    try:
        return run_size(args) if args.command == "size" else run_sweep(args)
    except SweepError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
