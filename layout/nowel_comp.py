"""Comparator: input pair, lvt load, common-source stage, FLAG logic and the SNS-to-OUT resistor."""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# Units of one row share their guard ring sides (tap on tap), so the pitch is one ring width.
# Rows of different devices keep their rings 1 um apart.
RING_GAP = 1.0

# rows
Y_NMOS = 0.0
Y_PMOS = 4.4
Y_RES = 9.79
Y_GAP = 2.2        # channel between the NMOS and PMOS rows
Y_ABOVE = 6.8      # channel between the PMOS rows and the resistor
Y_BOTTOM = -2.6    # bottom pads

# strip tracks on met2, relative to a row's middle
UPPER = 0.25
LOWER = -0.25
SINK = -0.75

PAD = 0.6
TRACK = 0.32


class Row:
    """Equal units laid tap on tap: centres, strips, gate pads and ring rails."""

    def __init__(self, cell, unit, x, y, count, strip, gate, rail, ring):
        self.unit, self.y, self.strip, self.gate, self.rail, self.ring = unit, y, strip, gate, rail, ring
        self.pitch = 2 * ring - 0.17
        self.x = [x + index * self.pitch for index in range(count)]
        for centre in self.x:
            cell.add(gdstk.Reference(unit, (centre, y)))

    def source(self, index):
        return self.x[index] - self.strip

    def drain(self, index):
        return self.x[index] + self.strip

    def column(self, index):
        """Middle of the shared ring side right of unit index."""
        return self.x[index] + self.ring - 0.085

    def left(self):
        return self.x[0] - self.ring

    def right(self):
        return self.x[-1] + self.ring


def via(cell, x, y):
    kit.via(cell, x, y, kit.MET1, kit.MET2)


def tie(cell, x, y):
    """Ring rail up to met2."""
    kit.via(cell, x, y, kit.LI, kit.MET2)


def jog(cell, x_from, x_to, y):
    kit.wire(cell, kit.MET1, [(x_from, y), (x_to, y)])


def vertical(cell, x, y_from, y_to, layer=kit.MET1, width=None):
    kit.wire(cell, layer, [(x, y_from), (x, y_to)], width)


def track(cell, y, x_from, x_to, width=TRACK):
    kit.wire(cell, kit.MET2, [(x_from, y), (x_to, y)], width)


def dummy(cell, row, index, top_rail):
    """Strips and gate pads of a dummy shorted on met1 and tied to the ring."""
    x = row.x[index]
    half = row.strip + 0.115
    kit.rect(cell, kit.MET1, x - half, row.y - row.gate - 0.115, x + half, row.y + top_rail + 0.145)
    kit.square(cell, kit.MCON, x, row.y + top_rail, kit.CUT[kit.MCON])


def draw(labels=True):
    cell = gdstk.Cell("nowel_comp")
    ports = {}

    # Input pair D A B B A D, A = XMN1 (SNS), B = XMN2 (OUT), W 2 as two W 1 units each
    pair = Row(cell, kit.device("nfet_01v8", w=1, l=1), 0.0, Y_NMOS, 6,
               strip=0.645, gate=0.775, rail=1.285, ring=1.3)
    # Load D A B B A D on the pair's pitch, A = XMP1, B = XMP2
    load = Row(cell, kit.device("pfet_01v8_lvt", w=1, l=1), 0.0, Y_PMOS, 6,
               strip=0.645, gate=0.82, rail=1.33, ring=1.3)
    # Common-source stage XMCS, one short unit in a ring of its own
    cs = Row(cell, kit.device("pfet_01v8_lvt", w=1, l=0.5), load.right() + RING_GAP + 1.05, Y_PMOS, 1,
             strip=0.395, gate=0.82, rail=1.33, ring=1.05)
    # Tail T T T T and sink K K
    tail_x = pair.right() + RING_GAP + 2.8
    tail = Row(cell, kit.device("nfet_01v8", w=2, l=4), tail_x, Y_NMOS, 6,
               strip=2.145, gate=1.275, rail=1.785, ring=2.8)
    # Resistor switch, left of the load
    switch_x = load.left() - RING_GAP - 1.8
    switch = Row(cell, kit.device("pfet_01v8_lvt", w=1, l=2), switch_x, Y_PMOS, 1,
                 strip=1.145, gate=0.82, rail=1.33, ring=1.8)

    # Logic columns: inverter, NAND, and the buffer (XMOP as two W 1 units)
    csout_x = tail.right() + 0.4
    logic_x = csout_x + 3.26
    columns = [logic_x, logic_x + 2.93]
    columns += [columns[1] + 1.93 * index for index in (1, 2, 3)]
    inverter_p = Row(cell, kit.device("pfet_01v8", w=1, l=0.5), columns[0], Y_PMOS, 1,
                     strip=0.395, gate=0.82, rail=1.33, ring=1.05)
    gates_p = Row(cell, kit.device("pfet_01v8", w=1, l=0.5), columns[1], Y_PMOS, 4,
                  strip=0.395, gate=0.82, rail=1.33, ring=1.05)
    inverter_n = Row(cell, kit.device("nfet_01v8", w=0.5, l=0.5), columns[0], Y_NMOS, 1,
                     strip=0.395, gate=0.525, rail=1.035, ring=1.05)
    gates_n = Row(cell, kit.device("nfet_01v8", w=1, l=0.5), columns[1], Y_NMOS, 3,
                  strip=0.395, gate=0.775, rail=1.285, ring=1.05)

    # Resistor XRS: four l 50 segments, turned so that both ends of the chain are on the left
    resistor = kit.device("res_high_po_0p35", l=50, nx=4)
    sns_x = switch_x - 2.9
    resistor_x = sns_x - 0.2 + 27.05
    cell.add(gdstk.Reference(resistor, (resistor_x, Y_RES), rotation=1.5707963267948966))
    segment = [Y_RES + offset for offset in (-1.245, -0.415, 0.415, 1.245)]
    end_left = (resistor_x - 27.05, resistor_x - 24.945)
    end_right = (resistor_x + 24.945, resistor_x + 27.05)
    kit.rect(cell, kit.MET1, end_right[0], segment[0] - 0.125, end_right[1], segment[1] + 0.125)
    kit.rect(cell, kit.MET1, end_left[0], segment[1] - 0.125, end_left[1], segment[2] + 0.125)
    kit.rect(cell, kit.MET1, end_right[0], segment[2] - 0.125, end_right[1], segment[3] + 0.125)

    # wells
    kit.rect(cell, kit.NWELL, switch_x - 1.98, Y_PMOS - 1.595, cs.x[-1] + 1.23, Y_PMOS + 1.595)
    kit.rect(cell, kit.NWELL, columns[0] - 1.23, Y_PMOS - 1.595, columns[-1] + 1.23, Y_PMOS + 1.595)

    # dummies
    for index in (0, 5):
        dummy(cell, pair, index, pair.rail)
        via(cell, pair.x[index], Y_NMOS + LOWER)
    for index in (0, 5):
        dummy(cell, load, index, load.rail)
        via(cell, load.x[index], Y_PMOS + UPPER)

    left_edge = sns_x - 0.4

    # SNS to the XMN1 gates and up to the first resistor segment
    track(cell, Y_NMOS + pair.gate, left_edge, pair.x[4])
    for index in (1, 4):
        via(cell, pair.x[index], Y_NMOS + pair.gate)
    via(cell, sns_x, Y_NMOS + pair.gate)
    vertical(cell, sns_x, Y_NMOS + pair.gate, segment[0])
    kit.square(cell, kit.MET2, left_edge, Y_NMOS + pair.gate, PAD)
    ports["SNS"] = [(left_edge, Y_NMOS + pair.gate)]

    # OUT to the XMN2 gates and the switch source
    out_x = switch_x - 2.2
    track(cell, Y_NMOS - pair.gate, left_edge, pair.x[3])
    for index in (2, 3):
        via(cell, pair.x[index], Y_NMOS - pair.gate)
    via(cell, out_x, Y_NMOS - pair.gate)
    vertical(cell, out_x, Y_NMOS - pair.gate, Y_PMOS)
    jog(cell, switch.source(0), out_x, Y_PMOS)
    kit.square(cell, kit.MET2, left_edge, Y_NMOS - pair.gate, PAD)
    ports["OUT"] = [(left_edge, Y_NMOS - pair.gate)]

    # RSW from the switch drain over the chain to the last segment
    rsw_x = switch.right() + RING_GAP / 2
    rsw_up = sns_x + 1.3
    jog(cell, switch.drain(0), rsw_x, Y_PMOS)
    vertical(cell, rsw_x, Y_PMOS, Y_ABOVE)
    via(cell, rsw_x, Y_ABOVE)
    track(cell, Y_ABOVE, rsw_up, rsw_x)
    vertical(cell, rsw_up, Y_ABOVE, segment[3], kit.MET2, TRACK)
    via(cell, rsw_up, segment[3])
    ports["RSW"] = [(rsw_x, Y_ABOVE)]

    # PD on the switch gate
    via(cell, switch.x[0], Y_PMOS + switch.gate)
    kit.square(cell, kit.MET2, switch.x[0], Y_PMOS + switch.gate, PAD)
    ports["PD"] = [(switch.x[0], Y_PMOS + switch.gate)]

    # D1 and D2, each pair drain straight up its ring column to the load drain above it
    for index in (1, 2, 3, 4):
        column = pair.column(index)
        jog(cell, pair.drain(index), column, Y_NMOS)
        jog(cell, load.drain(index), column, Y_PMOS)
    for index in (1, 4):
        vertical(cell, pair.column(index), Y_NMOS, Y_PMOS + load.gate)
        via(cell, pair.column(index), Y_PMOS + load.gate)
    for index in (2, 3):
        vertical(cell, pair.column(index), Y_NMOS, Y_PMOS)
        via(cell, pair.column(index), Y_PMOS - load.gate)

    # D1 on the load gates, D2 on the common-source gates
    track(cell, Y_PMOS + load.gate, load.x[1], pair.column(4))
    for index in (1, 2, 3, 4):
        via(cell, load.x[index], Y_PMOS + load.gate)
    track(cell, Y_PMOS - load.gate, pair.column(2), cs.x[0])
    via(cell, cs.x[0], Y_PMOS - cs.gate)

    # TAIL
    track(cell, Y_NMOS + UPPER, pair.source(1), tail.drain(3))
    for index in (1, 2, 3, 4):
        via(cell, pair.source(index), Y_NMOS + UPPER)
    for index in (0, 1, 2, 3):
        via(cell, tail.drain(index), Y_NMOS + UPPER)

    # BN on the tail and sink gates
    bn_x = tail.left() - RING_GAP / 2
    track(cell, Y_NMOS + tail.gate, bn_x, tail.x[-1])
    for centre in tail.x:
        via(cell, centre, Y_NMOS + tail.gate)
    kit.square(cell, kit.MET2, bn_x, Y_NMOS + tail.gate, PAD)
    ports["BN"] = [(bn_x, Y_NMOS + tail.gate)]

    # CSOUT from the sink drain to the common-source drains and the inverter gates
    for index in (4, 5):
        via(cell, tail.drain(index), Y_NMOS + SINK)
    track(cell, Y_NMOS + SINK, tail.drain(4), csout_x)
    via(cell, csout_x, Y_NMOS + SINK)
    vertical(cell, csout_x, Y_NMOS + SINK, Y_PMOS + LOWER)
    via(cell, csout_x, Y_PMOS + LOWER)
    track(cell, Y_PMOS + LOWER, cs.drain(0), csout_x)
    via(cell, cs.drain(0), Y_PMOS + LOWER)
    via(cell, csout_x, Y_GAP)
    via(cell, columns[0], Y_GAP)
    track(cell, Y_GAP, csout_x, columns[0], PAD)
    ports["CSOUT"] = [((csout_x + columns[0]) / 2, Y_GAP)]

    # PVIN along the PMOS rows
    track(cell, Y_PMOS + UPPER, load.x[0], gates_p.source(3))
    for index in range(1, 5):
        via(cell, load.source(index), Y_PMOS + UPPER)
    via(cell, cs.source(0), Y_PMOS + UPPER)
    via(cell, inverter_p.source(0), Y_PMOS + UPPER)
    for index in range(4):
        via(cell, gates_p.source(index), Y_PMOS + UPPER)
    pvin_x = (cs.right() + columns[0]) / 2
    vertical(cell, pvin_x, Y_PMOS + UPPER, Y_PMOS + 1.3, kit.MET2, TRACK)
    kit.square(cell, kit.MET2, pvin_x, Y_PMOS + 1.3, PAD)
    for row in (inverter_p, gates_p):
        tie(cell, row.x[0], Y_PMOS + row.rail)
        vertical(cell, row.x[0], Y_PMOS + UPPER, Y_PMOS + row.rail, kit.MET2, TRACK)
    vertical(cell, columns[0], Y_PMOS + inverter_p.rail, Y_ABOVE, kit.MET2, TRACK)
    kit.square(cell, kit.MET2, columns[0], Y_ABOVE, PAD)
    ports["PVIN"] = [(pvin_x, Y_PMOS + 1.3), (columns[0], Y_ABOVE)]

    # VSS along the NMOS rows, with ties to the tail ring and the resistor ring
    track(cell, Y_NMOS + LOWER, pair.x[0], gates_n.source(2))
    for index in range(6):
        via(cell, tail.source(index), Y_NMOS + LOWER)
    via(cell, inverter_n.source(0), Y_NMOS)
    via(cell, gates_n.source(1), Y_NMOS + LOWER)
    via(cell, gates_n.source(2), Y_NMOS + LOWER)
    ring_x = tail.column(1)
    vertical(cell, ring_x, Y_NMOS - tail.rail, Y_RES - 1.985)
    via(cell, ring_x, Y_NMOS + LOWER)
    for y in (Y_NMOS - tail.rail, Y_NMOS + tail.rail, Y_RES - 1.985):
        kit.via(cell, ring_x, y, kit.LI, kit.MET1)
    vss = []
    for row in (tail, gates_n):
        x = row.x[0] if row is tail else row.x[1]
        tie(cell, x, Y_NMOS - row.rail)
        vertical(cell, x, Y_NMOS + LOWER, Y_BOTTOM, kit.MET2, TRACK)
        kit.square(cell, kit.MET2, x, Y_BOTTOM, PAD)
        vss.append((x, Y_BOTTOM))
    tie(cell, inverter_n.x[0], Y_NMOS - inverter_n.rail)
    vertical(cell, inverter_n.x[0], Y_NMOS - inverter_n.rail, Y_NMOS + LOWER, kit.MET2, TRACK)
    ports["VSS"] = vss

    # CSOUT on the inverter gates, RAW on the NAND
    vertical(cell, columns[0], Y_PMOS - inverter_p.gate, Y_NMOS + inverter_n.gate)
    raw_x = columns[0] + 1.465
    jog(cell, inverter_p.drain(0), raw_x, Y_PMOS)
    jog(cell, inverter_n.drain(0), raw_x, Y_NMOS)
    vertical(cell, raw_x, Y_NMOS, Y_PMOS)
    jog(cell, raw_x, columns[1], Y_GAP)
    vertical(cell, columns[1], Y_PMOS - gates_p.gate, Y_NMOS + gates_n.gate)

    # FLAG_VALID on the second NAND input
    vertical(cell, columns[2], Y_PMOS - gates_p.gate, Y_NMOS + gates_n.gate)
    vertical(cell, columns[2], Y_PMOS + gates_p.gate, Y_ABOVE)
    via(cell, columns[2], Y_ABOVE)
    kit.square(cell, kit.MET2, columns[2], Y_ABOVE, PAD)
    ports["FLAG_VALID"] = [(columns[2], Y_ABOVE)]

    # NA between the NMOS pair of the NAND
    track(cell, Y_NMOS + UPPER, gates_n.source(0), gates_n.drain(1))
    via(cell, gates_n.source(0), Y_NMOS + UPPER)
    via(cell, gates_n.drain(1), Y_NMOS + UPPER)

    # FLAGB from the NAND drains to the buffer gates
    track(cell, Y_PMOS + LOWER, gates_p.drain(0), gates_p.drain(1))
    via(cell, gates_p.drain(0), Y_PMOS + LOWER)
    via(cell, gates_p.drain(1), Y_PMOS + LOWER)
    flagb_x = gates_p.column(0)
    via(cell, flagb_x, Y_PMOS + LOWER)
    vertical(cell, flagb_x, Y_PMOS + LOWER, Y_NMOS)
    jog(cell, gates_n.drain(0), flagb_x, Y_NMOS)
    via(cell, flagb_x, Y_GAP)
    via(cell, columns[3], Y_GAP)
    track(cell, Y_GAP, flagb_x, columns[3])
    vertical(cell, columns[3], Y_PMOS - gates_p.gate, Y_NMOS + gates_n.gate)
    track(cell, Y_PMOS + gates_p.gate, columns[3], columns[4])
    via(cell, columns[3], Y_PMOS + gates_p.gate)
    via(cell, columns[4], Y_PMOS + gates_p.gate)
    vertical(cell, columns[3], Y_NMOS - gates_n.gate, Y_BOTTOM)
    via(cell, columns[3], Y_BOTTOM)
    kit.square(cell, kit.MET2, columns[3], Y_BOTTOM, PAD)
    ports["FLAGB"] = [(columns[3], Y_BOTTOM)]

    # FLAG from the buffer drains to the bottom edge
    track(cell, Y_PMOS + LOWER, gates_p.drain(2), gates_p.drain(3))
    via(cell, gates_p.drain(2), Y_PMOS + LOWER)
    via(cell, gates_p.drain(3), Y_PMOS + LOWER)
    flag_x = gates_p.column(3)
    jog(cell, gates_p.drain(3), flag_x, Y_PMOS + LOWER)
    jog(cell, gates_n.drain(2), flag_x, Y_NMOS)
    vertical(cell, flag_x, Y_PMOS + LOWER, Y_BOTTOM)
    via(cell, flag_x, Y_BOTTOM)
    kit.square(cell, kit.MET2, flag_x, Y_BOTTOM, PAD)
    ports["FLAG"] = [(flag_x, Y_BOTTOM)]

    if labels:
        kit.label_ports(cell, ports)
    return cell, ports


if __name__ == "__main__":
    top, _ = draw()
    kit.write(kit.ROOT / "build" / "gds" / "nowel_comp.gds", top)
