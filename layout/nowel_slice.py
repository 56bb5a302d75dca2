"""Sense slice: the sense unit in the middle of eight pass units, with a dummy at each end."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# Rings of neighbouring units are laid tap on tap, so the pitch is one ring width
PITCH = 2.43
ROW = "D P P P P S P P P P D".split()

# unit cell, from the generator
STRIP = 0.645      # source (left) and drain (right) met1 strips
GATE_PAD = 8.32    # met1 gate pads, top and bottom
RING = 8.83        # middle of the top and bottom ring rails
RING_METAL = (8.715, 8.945)
RING_HALF = 1.19

# met2 tracks
PVIN_TRACKS = (6.0, -6.0)
SNS_TRACK = 1.0
OUT_TRACK = -1.0
BUS = 0.6
PAD = 0.6


def draw(labels=True):
    cell = gdstk.Cell("nowel_slice")
    unit = kit.device("pfet_01v8", w=16, l=1, guard=1, viagt=100, viagb=100)
    centres = [index * PITCH for index in range(len(ROW))]
    for x in centres:
        cell.add(gdstk.Reference(unit, (x, 0)))

    left = centres[0] - 2.3
    right = centres[-1] + 2.5
    sense = centres[ROW.index("S")]

    # ring rails joined along the row
    for sign in (1, -1):
        kit.rect(cell, kit.MET1, centres[0] - RING_HALF, sign * RING_METAL[0],
                 centres[-1] + RING_HALF, sign * RING_METAL[1])

    # PVIN buses, sources and dummies
    for y in PVIN_TRACKS:
        kit.wire(cell, kit.MET2, [(left, y), (right, y)], BUS)
    for x, kind in zip(centres, ROW):
        for y in PVIN_TRACKS:
            kit.via(cell, x - STRIP, y, kit.MET1, kit.MET2)
            if kind == "D":
                kit.via(cell, x + STRIP, y, kit.MET1, kit.MET2)

    # Dummy gates are tied to the ring rails, which reach the PVIN buses through short met2 stubs
    # at the dummies only, because the CTRL bus runs under the top rail everywhere else.
    for x, kind in zip(centres, ROW):
        if kind != "D":
            continue
        for sign in (1, -1):
            kit.rect(cell, kit.MET1, x - 0.48, sign * (GATE_PAD - 0.115), x + 0.48, sign * RING_METAL[1])
            kit.via(cell, x, sign * RING, kit.MET1, kit.MET2)
            kit.wire(cell, kit.MET2, [(x, sign * RING), (x, sign * PVIN_TRACKS[0])], 0.32)

    # CTRL on the top gate pads
    gates = [x for x, kind in zip(centres, ROW) if kind != "D"]
    kit.wire(cell, kit.MET2, [(gates[0], GATE_PAD), (gates[-1], GATE_PAD)], BUS)
    for x in gates:
        kit.via(cell, x, GATE_PAD, kit.MET1, kit.MET2)

    # OUT on the pass drains
    drains = [x + STRIP for x, kind in zip(centres, ROW) if kind == "P"]
    kit.wire(cell, kit.MET2, [(drains[0], OUT_TRACK), (right, OUT_TRACK)], BUS)
    for x in drains:
        kit.via(cell, x, OUT_TRACK, kit.MET1, kit.MET2)

    # SNS, from the sense drain straight to the right edge
    kit.via(cell, sense + STRIP, SNS_TRACK, kit.MET1, kit.MET2)
    kit.wire(cell, kit.MET2, [(sense + STRIP, SNS_TRACK), (right - PAD / 2, SNS_TRACK)], 0.3)
    kit.square(cell, kit.MET2, right, SNS_TRACK, PAD)

    ports = {
        "PVIN": [(left, y) for y in PVIN_TRACKS] + [(right, y) for y in PVIN_TRACKS],
        "CTRL": [(gates[0], GATE_PAD), (gates[-1], GATE_PAD)],
        "OUT": [(right, OUT_TRACK)],
        "SNS": [(right, SNS_TRACK)],
    }
    if labels:
        kit.label_ports(cell, ports)
    return cell, ports


if __name__ == "__main__":
    top, _ = draw()
    kit.write(kit.ROOT / "build" / "gds" / "nowel_slice.gds", top)
