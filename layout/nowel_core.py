"""Sensing core: the slice, the comparator and the mirror, joined on met3 and met4."""

import itertools
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import nowel_comp  # noqa: E402
import nowel_mirror  # noqa: E402
import nowel_slice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "nowel_core.gds"

VIA3 = (70, 44)
MET4 = (71, 20)
SPACING = {kit.MET3: 0.3, MET4: 0.3}
LABEL = {kit.MET3: (70, 5), MET4: (71, 5)}
PIN = {kit.MET3: (70, 16), MET4: (71, 16)}

# Blocks keep 2.5 um between their bounding boxes, and the channel under the
# slice and the comparator holds one met3 trunk a net at this pitch.
GAP = 2.5
TRUNK = 0.5
TRUNK_PITCH = 1.2
LANDING = 0.6

PORTS = ["PVIN", "VSS", "PD", "CTRL", "OUT", "IIN", "BN", "NCAS", "CSOUT", "FLAG_VALID", "FLAG"]


class Router:
    """Routed met3 and met4 shapes, kept by net so that spacing can be checked."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []
        self.cuts = set()

    def rect(self, net, layer, x0, y0, x1, y1):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.shapes.append((net, layer, box))
        kit.rect(self.cell, layer, *box)

    def wire(self, net, layer, start, end, width=TRUNK):
        (xa, ya), (xb, yb) = start, end
        if xa != xb and ya != yb:
            raise ValueError(f"{net}: segment {start} to {end} is not Manhattan")
        half = width / 2
        self.rect(net, layer, xa - half, ya - half, xb + half, yb + half)

    def land(self, net, x, y, up_to=kit.MET3):
        """A via2 onto a block's met2 pad, and a via3 on top where the net goes on in met4."""
        self.cut(kit.VIA2, x, y)
        self.rect(net, kit.MET3, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)
        if up_to == MET4:
            self.up(net, x, y)

    def up(self, net, x, y):
        self.cut(VIA3, x, y)
        self.rect(net, kit.MET3, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)
        self.rect(net, MET4, x - LANDING / 2, y - LANDING / 2, x + LANDING / 2, y + LANDING / 2)

    def cut(self, layer, x, y):
        if (layer, x, y) not in self.cuts:
            self.cuts.add((layer, x, y))
            kit.square(self.cell, layer, x, y, 0.2)

    def port(self, name, x, y, layer=kit.MET3):
        kit.square(self.cell, PIN[layer], x, y, 0.3)
        self.cell.add(gdstk.Label(name, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def check(self):
        """Spacing between shapes of different nets on each routing layer."""
        faults = []
        for (net_a, layer_a, a), (net_b, layer_b, b) in itertools.combinations(self.shapes, 2):
            if layer_a != layer_b:
                continue
            gap = max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])
            # shapes of one net may touch or overlap, but not nearly touch
            apart = gap > 0 if net_a == net_b else True
            if apart and gap < SPACING[layer_a]:
                faults.append(f"{net_a} and {net_b} on {layer_a}: {a} {b}")
        for (layer_a, xa, ya), (layer_b, xb, yb) in itertools.combinations(sorted(self.cuts), 2):
            if layer_a == layer_b and max(abs(xa - xb), abs(ya - yb)) < 0.4:
                faults.append(f"cuts on {layer_a} at ({xa}, {ya}) and ({xb}, {yb})")
        if faults:
            raise RuntimeError("routing spacing:\n" + "\n".join(faults))


def snap(value, grid=0.01):
    return round(value / grid) * grid


def place(core, block, dx, dy):
    cell, ports = block
    dx, dy = snap(dx), snap(dy)
    core.add(gdstk.Reference(cell, (dx, dy)))
    (x0, y0), (x1, y1) = cell.bounding_box()
    box = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
    return box, {net: [(x + dx, y + dy) for x, y in pads] for net, pads in ports.items()}


def draw():
    core = gdstk.Cell("nowel_core")
    route = Router(core)

    # Slice, with the comparator to its right so that SNS and OUT cross the gap straight
    slice_box, slice_pads = place(core, nowel_slice.draw(labels=False), 0, 0)
    comp = nowel_comp.draw(labels=False)
    (comp_x0, _), _ = comp[0].bounding_box()
    comp_sns = comp[1]["SNS"][0]
    comp_box, comp_pads = place(core, comp, slice_box[2] + GAP - comp_x0,
                                slice_pads["SNS"][0][1] - comp_sns[1])

    # SNS and OUT side by side, straight across the gap
    sns_a, sns_b = slice_pads["SNS"][0], comp_pads["SNS"][0]
    out_a, out_b = slice_pads["OUT"][0], comp_pads["OUT"][0]
    for net, a, b in (("SNS", sns_a, sns_b), ("OUT", out_a, out_b)):
        route.land(net, *a)
        route.land(net, *b)
        route.wire(net, kit.MET3, a, (b[0], a[1]), 0.4)
        route.wire(net, kit.MET3, (b[0], a[1]), b, 0.4)
    route.port("OUT", snap((out_a[0] + out_b[0]) / 2), out_a[1])
    sns_drop = (snap((sns_a[0] + sns_b[0]) / 2), sns_a[1])

    # Mirror under both, with its SNS pad straight below the SNS drop
    mirror = nowel_mirror.draw(labels=False)
    mirror_top = mirror[0].bounding_box()[1][1]
    mirror_sns_x = mirror[1]["SNS"][0][0]
    channel_nets = ["VSS", "FLAGB", "FLAG"]
    upper_bottom = min(slice_box[1], comp_box[1])
    channel_top = upper_bottom - GAP
    channel_bottom = channel_top - TRUNK_PITCH * (len(channel_nets) + 1)
    mirror_box, mirror_pads = place(core, mirror, sns_drop[0] - mirror_sns_x,
                                    channel_bottom - GAP - mirror_top)

    # SNS down to the mirror in met4
    route.up("SNS", *sns_drop)
    mirror_sns = mirror_pads["SNS"][0]
    route.land("SNS", *mirror_sns, up_to=MET4)
    route.wire("SNS", MET4, sns_drop, mirror_sns)

    # The mirror's FLAG and FLAGB pads sit one above the other on its right
    # edge, so each steps out right on met3 to a riser of its own, clear of
    # the comparator's risers.
    risers = {net: [(x, y, x) for x, y in comp_pads[net]] for net in channel_nets}
    risers["VSS"] += [(x, y, x) for x, y in mirror_pads["VSS"]]
    clear = max([mirror_box[2]] + [x for net in ("FLAG", "FLAGB") for x, _ in comp_pads[net]])
    for step, net in enumerate(("FLAG", "FLAGB"), start=1):
        risers[net] += [(x, y, snap(clear + 1.5 * step)) for x, y in mirror_pads[net]]

    # Channel trunks, each pad dropping or rising to its net's trunk in met4
    for index, net in enumerate(channel_nets):
        y = snap(channel_top - TRUNK_PITCH * (index + 1))
        xs = [riser for _, _, riser in risers[net]]
        route.wire(net, kit.MET3, (min(xs), y), (max(xs), y))
        for x, pad_y, riser in risers[net]:
            route.land(net, x, pad_y)
            route.wire(net, kit.MET3, (x, pad_y), (riser, pad_y))
            route.up(net, riser, pad_y)
            route.up(net, riser, y)
            route.wire(net, MET4, (riser, pad_y), (riser, y))
        if net in PORTS:
            route.port(net, min(xs), y)

    # PVIN trunk above the slice and the comparator
    pvin_y = snap(max(slice_box[3], comp_box[3]) + GAP)
    pvin = slice_pads["PVIN"] + comp_pads["PVIN"] + mirror_pads["PVIN"]
    xs = [x for x, _ in pvin]
    route.wire("PVIN", kit.MET3, (min(xs), pvin_y), (max(xs), pvin_y), 1.0)
    for x, pad_y in pvin:
        route.land("PVIN", x, pad_y, up_to=MET4)
        route.up("PVIN", x, pvin_y)
        route.wire("PVIN", MET4, (x, pad_y), (x, pvin_y))
    route.port("PVIN", xs[0], pvin_y)

    # Ports that stay within one block are labelled on a met3 landing at their pad
    for net, pads in (("CTRL", slice_pads), ("PD", comp_pads), ("BN", comp_pads),
                      ("CSOUT", comp_pads), ("FLAG_VALID", comp_pads),
                      ("IIN", mirror_pads), ("NCAS", mirror_pads)):
        for x, y in pads[net]:
            route.land(net, x, y)
        route.port(net, *pads[net][0])

    route.check()
    return core


if __name__ == "__main__":
    kit.write(GDS, draw())
    print(f"wrote {GDS.relative_to(ROOT)}")
