"""SKY130 layers, device cells from the kit's Magic generator, and wiring shapes."""

import hashlib
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
DEVICE_DIR = ROOT / "build" / "gds" / "devices"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

# GDS layer, datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
PR_BOUNDARY = (235, 4)

# label and pin datatypes of each metal
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# Least widths, and square pads that meet every enclosure rule on all four sides
WIDTH = {LI: 0.17, MET1: 0.14, MET2: 0.14, MET3: 0.3}
SPACE = {LI: 0.17, MET1: 0.14, MET2: 0.14, MET3: 0.3}
CUT = {MCON: 0.17, VIA1: 0.15, VIA2: 0.2}
PAD = {
    MCON: {LI: 0.17, MET1: 0.29},
    VIA1: {MET1: 0.32, MET2: 0.32},
    VIA2: {MET2: 0.37, MET3: 0.33},
}
STACK = [LI, MCON, MET1, VIA1, MET2, VIA2, MET3]

GENERATOR = """\
set parameters [dict merge [sky130::sky130_fd_pr__{kind}_defaults] {{{parameters}}}]
set parameters [sky130::sky130_fd_pr__{kind}_check $parameters]
load {name} -silent
sky130::sky130_fd_pr__{kind}_draw $parameters
save {name}
gds write {gds}
quit -noprompt
"""


def device(kind, **parameters):
    """One kit device drawn by the kit's Magic generator, as a gdstk cell.

    kind is the device name without its sky130_fd_pr__ prefix, for example
    pfet_01v8 or res_high_po_0p35, and the parameters are the generator's own
    (w, l, nf, guard, ...). Cells are kept in build/gds/devices, named by their
    parameters, and drawn only when missing.
    """
    words = " ".join(f"{key} {value}" for key, value in sorted(parameters.items()))
    digest = hashlib.sha1(f"{kind} {words}".encode()).hexdigest()[:8]
    name = f"{kind}_{digest}"
    gds = DEVICE_DIR / f"{name}.gds"
    if not gds.exists():
        DEVICE_DIR.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(dir=DEVICE_DIR) as folder:
            partial = Path(folder) / f"{name}.gds"
            script = Path(folder) / "draw.tcl"
            script.write_text(GENERATOR.format(kind=kind, parameters=words, name=name, gds=partial))
            result = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                cwd=folder, capture_output=True, text=True, timeout=120)
            if result.returncode != 0 or not partial.exists():
                raise RuntimeError(f"Magic could not draw {kind} {words}:\n{result.stdout}{result.stderr}")
            os.replace(partial, gds)
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}
    return cells[name]


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def wire(cell, layer, points, width=None):
    """A Manhattan path of rectangles through the points, with square ends."""
    width = width or WIDTH[layer]
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment {(xa, ya)} to {(xb, yb)} is not Manhattan")
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def via(cell, x, y, bottom, top):
    """Cuts and pads from metal layer bottom up to layer top, centred on (x, y)."""
    low, high = STACK.index(bottom), STACK.index(top)
    if low >= high:
        raise ValueError("via must go up the stack")
    for index in range(low + 1, high, 2):
        cut = STACK[index]
        below, above = STACK[index - 1], STACK[index + 1]
        square(cell, cut, x, y, CUT[cut])
        square(cell, below, x, y, PAD[cut][below])
        square(cell, above, x, y, PAD[cut][above])


def pin(cell, name, layer, x, y, side=0.14):
    """A port: a label over a pin square on a drawn metal shape of the top cell."""
    square(cell, PIN[layer], x, y, side)
    cell.add(gdstk.Label(name, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def label_ports(cell, ports, layer=MET2):
    """Label each port on its first landing pad, for checking a block on its own."""
    for name, places in ports.items():
        pin(cell, name, layer, *places[0])


def shapes(cell, layer):
    """Bounding boxes of the cell's own polygons on a layer, for finding terminals."""
    return [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layer]


def write(path, top):
    """Write the top cell and every cell under it to a GDS file."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
