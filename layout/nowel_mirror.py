"""Reference mirror of the sensing core, placed from kit device cells and wired on li1 to met3."""

import itertools
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from kit import LI, MET1, MET2, MET3, rect, via, wire  # noqa: E402

NAME = "nowel_mirror"
PORTS = ["PVIN", "VSS", "IIN", "NCAS", "SNS", "FLAG", "FLAGB"]

# common-centroid grid, in units from the array's centre
COLUMNS = range(-2, 3)
ROWS = range(-8, 9)
INPUT = 0
FINGERS = range(1, 14)
SIZES = [13] + [5] * 13
NETS_PER_ROW = 3

# pitches and offsets of the generated cells (guard ring included)
BOTTOM_X, BOTTOM_RING = 9.43, 1.785
BOTTOM_GATE, BOTTOM_DRAIN = 1.275, 4.145
CASCODE_X, CASCODE_STRIP, CASCODE_GATE = 1.93, 0.395, 0.775
SWITCH_GATE = 0.485
TRACK = 0.45
PAD = 0.7

# clearance from a gate pad row to the nearest track centre, via pad included
BOTTOM_CLEAR = 1.39 + 0.15 + 0.16
CASCODE_CLEAR = 0.89 + 0.15 + 0.16


# Centroid assignment

def spread(pattern):
    # The array's mean squared row offset is 24, so groups with the array's own spread are tried first.
    units = sum(pattern.values())
    return abs(sum(count * row * row for row, count in pattern.items()) / units - 24)


def splits(size, parts):
    """Every way to write size as an ordered sum of positive parts."""
    for cuts in itertools.combinations(range(1, size), parts - 1):
        edges = (0,) + cuts + (size,)
        yield [b - a for a, b in zip(edges, edges[1:])]


def patterns(size, distinct):
    """Row multisets of a group whose row offsets sum to zero."""
    found = []
    for count in range(1, distinct + 1):
        shares = list(splits(size, count))
        for rows in itertools.combinations(ROWS, count):
            for units in shares:
                if sum(u * r for u, r in zip(units, rows)) == 0:
                    found.append(dict(zip(rows, units)))
    return sorted(found, key=spread)


def row_plan():
    room = {row: len(COLUMNS) for row in ROWS}
    nets = {row: 0 for row in ROWS}
    plan = []

    def fits(pattern):
        return all(room[r] >= u and nets[r] < NETS_PER_ROW for r, u in pattern.items())

    def take(pattern, sign):
        for r, u in pattern.items():
            room[r] -= sign * u
            nets[r] += sign

    fingers = patterns(5, 3)

    def place(index, start):
        if index == len(FINGERS):
            return True
        for k in range(start, len(fingers)):
            if fits(fingers[k]):
                take(fingers[k], 1)
                plan.append(fingers[k])
                if place(index + 1, k):
                    return True
                take(fingers[k], -1)
                plan.pop()
        return False

    for pattern in patterns(SIZES[INPUT], 4):
        if fits(pattern):
            take(pattern, 1)
            plan.append(pattern)
            if place(0, 0):
                return plan
            take(pattern, -1)
            plan.pop()
    raise RuntimeError("no row plan meets the track limit")


def column_plan(plan):
    """Columns inside each row so that every group's column offsets sum to zero."""
    # rows that close a group go first, so a wrong choice fails early
    order, open_rows = [], [set(p) for p in plan]
    waiting = set(ROWS)
    while waiting:
        def urgency(row):
            closing = sum(1 for rows in open_rows if rows == {row})
            return (-closing, -sum(1 for rows in open_rows if row in rows), abs(row), row)
        row = min(waiting, key=urgency)
        order.append(row)
        waiting.remove(row)
        for rows in open_rows:
            rows.discard(row)
    best = [0, 2, 3, 3, 2, 0]
    reach = [sum(best[u] for u in p.values()) for p in plan]
    total = [0] * len(plan)
    grid = {}

    def members(row):
        found = [g for g, p in enumerate(plan) for _ in range(p.get(row, 0))]
        return found + [-1] * (len(COLUMNS) - len(found))

    def place(index):
        if index == len(order):
            return True
        row = order[index]
        here = {g: best[p[row]] for g, p in enumerate(plan) if row in p}
        for g, span in here.items():
            reach[g] -= span
        for arrangement in sorted(set(itertools.permutations(members(row)))):
            for column, g in zip(COLUMNS, arrangement):
                if g >= 0:
                    total[g] += column
            if all(abs(total[g]) <= reach[g] for g in here):
                for column, g in zip(COLUMNS, arrangement):
                    grid[column, row] = g
                if place(index + 1):
                    return True
            for column, g in zip(COLUMNS, arrangement):
                if g >= 0:
                    total[g] -= column
        for g, span in here.items():
            reach[g] += span
        return False

    if not place(0):
        raise RuntimeError("no column plan")
    return grid


def assignment():
    """Group of every active array place, -1 for an inner dummy."""
    return column_plan(row_plan())


# Drawing helpers

def place(cell, device, x, y):
    cell.add(gdstk.Reference(device, (x, y)))


def pad(cell, x, y):
    kit.square(cell, MET2, x, y, PAD)


def tie(cell, x0, y0, x1, y1):
    """A li1 strap from a terminal to the unit's own guard ring."""
    rect(cell, LI, x0, y0, x1, y1)


def drawing(labels=True):
    grid = assignment()
    cell = gdstk.Cell(NAME)
    bottom = kit.device("nfet_01v8", w=2, l=8)
    cascode = kit.device("nfet_01v8", w=1, l=0.5)
    switch = kit.device("nfet_01v8", w=0.42, l=0.5)
    native = kit.device("nfet_03v3_nvt", w=5, l=0.9)
    ports = {name: [] for name in PORTS}

    # Array geometry
    busy = max(len({g for (c, r), g in grid.items() if r == row and g >= 0}) for row in ROWS)
    pitch = round(BOTTOM_CLEAR + 0.05 + TRACK * (busy - 1) + BOTTOM_CLEAR, 3)
    # Rows that do not touch keep their implant rings apart by psdm.1.
    pitch = max(pitch, 2 * 1.995 + 0.4)
    columns, rows = len(COLUMNS) + 2, len(ROWS) + 2

    def column_x(index):
        return BOTTOM_X / 2 + BOTTOM_X * index

    def row_y(index):
        return pitch * index

    centre = (column_x(columns // 2), row_y(rows // 2))
    right = BOTTOM_X * columns
    slots = [column_x(columns - 1) - 3.5 + 0.5 * k for k in range(15)]
    bus_x = {g: slots[g] for g in range(14)}
    riser_x = slots[14]
    bus_y = {g: [] for g in range(14)}

    # Bottom units
    units = {g: [] for g in range(14)}
    for i in range(columns):
        for j in range(rows):
            x, y = column_x(i), row_y(j)
            place(cell, bottom, x, y)
            tie(cell, x - 4.72, y - 0.3, x - 4.1, y + 0.3)
            group = grid.get((i - columns // 2, j - rows // 2), -1)
            if group < 0:
                tie(cell, x + 4.1, y - 0.3, x + 4.72, y + 0.3)
                tie(cell, x - 0.2, y + 1.3, x + 0.2, y + 1.75)
                tie(cell, x - 0.2, y - 1.75, x + 0.2, y - 1.3)
            else:
                units[group].append((x, y))
                via(cell, x, y + BOTTOM_GATE, MET1, MET2)

    # Drain channels
    for j in range(1, rows - 1):
        y = row_y(j)
        here = sorted({g for g in range(14) for (unit_x, unit_y) in units[g] if unit_y == y})
        for t, g in enumerate(here):
            track = y + BOTTOM_CLEAR + 0.05 + TRACK * t
            drains = [unit_x + BOTTOM_DRAIN for (unit_x, unit_y) in units[g] if unit_y == y]
            for drain in drains:
                via(cell, drain, y + 0.7, MET1, MET2)
                wire(cell, MET2, [(drain, y + 0.7), (drain, track)], 0.2)
                via(cell, drain, track, MET1, MET2)
            wire(cell, MET1, [(min(drains), track), (bus_x[g], track)], 0.23)
            via(cell, bus_x[g], track, MET1, MET2)
            bus_y[g].append(track)

    # Gate spines
    join_y = row_y(rows - 1) + BOTTOM_RING + 0.6
    iin_x, ncas_x, sns_x = 1.2, 2.2, 3.2
    for i in range(1, columns - 1):
        x = column_x(i)
        lowest = min(unit_y for g in range(14) for (unit_x, unit_y) in units[g] if unit_x == x)
        wire(cell, MET2, [(x, lowest + BOTTOM_GATE), (x, join_y)], 0.26)
    wire(cell, MET2, [(iin_x, join_y), (column_x(columns - 2), join_y)], 0.3)
    pad(cell, iin_x, join_y)
    ports["IIN"].append((iin_x, join_y))

    # Cascode rows
    sequence = [g for g in range(14) for _ in range(SIZES[g])]
    per_row = 26
    cascode_rows = [sequence[k:k + per_row] for k in range(0, len(sequence), per_row)]
    first_x = 4.6
    cascode_x = [first_x + CASCODE_X * k for k in range(per_row)]

    def needs(index):
        """Tracks of the channel below cascode row index, bottom up."""
        names = []
        if index > 0:
            below = cascode_rows[index - 1]
            if INPUT in below:
                names.append("IIN")
        if index < len(cascode_rows):
            names += sorted(set(cascode_rows[index]))
        return names

    channel_tracks = []
    bottom_track = join_y + 0.6
    row_ys = []
    for index in range(len(cascode_rows) + 1):
        names = needs(index)
        if index > 0:
            bottom_track = row_ys[-1] + CASCODE_CLEAR
        tracks = {name: bottom_track + TRACK * t for t, name in enumerate(names)}
        channel_tracks.append(tracks)
        if index < len(cascode_rows):
            top = bottom_track + TRACK * (len(names) - 1)
            row_ys.append(round(max(top + CASCODE_CLEAR, (row_ys[-1] + 2.9) if row_ys else 0), 3))

    ring_ties = []
    for index, members in enumerate(cascode_rows):
        y = row_ys[index]
        below, above = channel_tracks[index], channel_tracks[index + 1]
        sources = {}
        for k, g in enumerate(members):
            x = cascode_x[k]
            place(cell, cascode, x, y)
            source, drain = x - CASCODE_STRIP, x + CASCODE_STRIP
            via(cell, source, y, MET1, MET2)
            wire(cell, MET2, [(source, y), (source, below[g])], 0.2)
            via(cell, source, below[g], MET1, MET2)
            sources.setdefault(g, []).append(source)
            if g == INPUT:
                via(cell, drain, y, MET1, MET2)
                wire(cell, MET2, [(drain, y), (drain, above["IIN"])], 0.2)
                via(cell, drain, above["IIN"], MET1, MET2)
            else:
                via(cell, drain, y, MET1, MET3)
        for g, spots in sources.items():
            wire(cell, MET1, [(min(spots), below[g]), (bus_x[g], below[g])], 0.23)
            via(cell, bus_x[g], below[g], MET1, MET2)
            bus_y[g].append(below[g])

        # Gate bridges on the lower gate pads. Row 1 carries NCAS on to the switch riser.
        gate_y = y - CASCODE_GATE
        ncas = [cascode_x[k] for k, g in enumerate(members) if g != 13]
        fg13 = [cascode_x[k] for k, g in enumerate(members) if g == 13]
        if ncas:
            end = riser_x if index == 1 else max(ncas) + 0.23
            rect(cell, MET1, ncas_x - 0.16, gate_y - 0.115, end, gate_y + 0.115)
            via(cell, ncas_x, gate_y, MET1, MET2)
            if index == 1:
                via(cell, riser_x, gate_y, MET1, MET2)
                riser_bottom = gate_y
        if fg13:
            fg13_x = cascode_x[-1] + 2.0
            rect(cell, MET1, min(fg13) - 0.23, gate_y - 0.115, fg13_x, gate_y + 0.115)
            via(cell, fg13_x, gate_y, MET1, MET2)
            fg13_from = (fg13_x, gate_y)
        ring_ties.append((first_x - CASCODE_X / 2, y + 0.25))

    # Cascode drain tracks, IIN on met1 in the channel above its row and SNS on
    # met3 straight over the drains. SNS left the channel because its met1
    # neighbours there added about a fifth of its capacitance in the mirror.
    sns_rows = []
    for index in range(1, len(cascode_rows) + 1):
        tracks = channel_tracks[index]
        members = cascode_rows[index - 1]
        if "IIN" in tracks:
            last = max(cascode_x[k] for k, g in enumerate(members) if g == INPUT) + CASCODE_STRIP
            wire(cell, MET1, [(iin_x, tracks["IIN"]), (last, tracks["IIN"])], 0.23)
            via(cell, iin_x, tracks["IIN"], MET1, MET2)
        last = max(cascode_x[k] for k, g in enumerate(members) if g != INPUT) + CASCODE_STRIP
        wire(cell, MET3, [(sns_x, row_ys[index - 1]), (last, row_ys[index - 1])], 0.3)
        sns_rows.append(row_ys[index - 1])

    # Drain buses
    for g in range(14):
        wire(cell, MET2, [(bus_x[g], min(bus_y[g])), (bus_x[g], max(bus_y[g]))], 0.2)

    # Finger-13 gate switches
    top_y = row_ys[-1]
    off_x = cascode_x[-1] + 4.2
    on_x = off_x + CASCODE_X
    place(cell, switch, off_x, top_y)
    place(cell, switch, on_x, top_y)
    tie(cell, off_x - 0.95, top_y - 0.1, off_x - 0.4, top_y + 0.1)
    rect(cell, MET1, off_x + 0.28, top_y - 0.21, on_x - 0.28, top_y + 0.21)
    joint_x = off_x + CASCODE_X / 2
    via(cell, joint_x, top_y, MET1, MET2)
    wire(cell, MET2, [fg13_from, (fg13_from[0], top_y), (joint_x, top_y)], 0.2)
    via(cell, on_x + CASCODE_STRIP, top_y, MET1, MET2)
    wire(cell, MET2, [(on_x + CASCODE_STRIP, top_y), (riser_x, top_y), (riser_x, riser_bottom)], 0.2)
    flag_y, flagb_y = top_y + 2.8, top_y + 1.6
    edge_x = right - 0.7
    via(cell, off_x, top_y + SWITCH_GATE, MET1, MET2)
    wire(cell, MET2, [(off_x, top_y + SWITCH_GATE), (off_x, flag_y), (edge_x, flag_y)], 0.2)
    via(cell, on_x, top_y + SWITCH_GATE, MET1, MET2)
    wire(cell, MET2, [(on_x, top_y + SWITCH_GATE), (on_x, flagb_y), (edge_x, flagb_y)], 0.2)
    pad(cell, edge_x, flag_y)
    pad(cell, edge_x, flagb_y)
    ports["FLAG"].append((edge_x, flag_y))
    ports["FLAGB"].append((edge_x, flagb_y))
    switch_tie = (on_x + CASCODE_X / 2, top_y - 0.6)

    # SNS floor follower, a thick-oxide ring clear of the cascode rings
    native_x = 6.0
    native_y = round(top_y + 6.2, 3)
    place(cell, native, native_x, native_y)
    gate_y = native_y - 2.775
    rect(cell, MET1, iin_x - 0.16, gate_y - 0.115, native_x, gate_y + 0.115)
    via(cell, iin_x, gate_y, MET1, MET2)
    source_x, drain_x = native_x - 0.595, native_x + 0.595
    via(cell, source_x, native_y, MET1, MET2)
    wire(cell, MET2, [(sns_x, native_y), (source_x, native_y)], 0.2)
    top = native_y + 4.6
    via(cell, drain_x, native_y + 1.5, MET1, MET2)
    wire(cell, MET2, [(drain_x, native_y + 1.5), (drain_x, top)], 0.3)
    pad(cell, drain_x, top)
    pad(cell, sns_x, top)
    ports["PVIN"].append((drain_x, top))
    ports["SNS"].append((sns_x, top))
    ring_ties.append((native_x - 1.265, native_y + 2.0))

    # Left buses
    wire(cell, MET2, [(iin_x, join_y), (iin_x, gate_y)], 0.3)
    ncas_low = row_ys[0] - CASCODE_GATE
    wire(cell, MET2, [(ncas_x, ncas_low), (ncas_x, row_ys[-1] - CASCODE_GATE)], 0.3)
    ncas_pad = (ncas_x, (row_ys[0] + row_ys[1]) / 2)
    pad(cell, *ncas_pad)
    ports["NCAS"].append(ncas_pad)
    wire(cell, MET3, [(sns_x, min(sns_rows)), (sns_x, top)], 0.3)
    via(cell, sns_x, native_y, MET2, MET3)
    via(cell, sns_x, top, MET2, MET3)

    # Substrate straps
    rail_y = row_y(0) - 2.6
    wire(cell, MET1, [(0, native_y + 2.0), (0, rail_y), (right, rail_y), (right, switch_tie[1])], 0.3)
    for j in range(rows):
        via(cell, 0, row_y(j), LI, MET1)
        via(cell, right, row_y(j), LI, MET1)
    for x, y in ring_ties:
        via(cell, x, y, LI, MET1)
        wire(cell, MET1, [(0, y), (x, y)], 0.23)
    via(cell, *switch_tie, LI, MET1)
    wire(cell, MET1, [switch_tie, (right, switch_tie[1])], 0.23)
    via(cell, right / 2, rail_y, MET1, MET2)
    pad(cell, right / 2, rail_y)
    ports["VSS"].append((right / 2, rail_y))

    if labels:
        kit.label_ports(cell, ports)

    errors = {}
    for g in range(14):
        xs = [x for x, y in units[g]]
        ys = [y for x, y in units[g]]
        errors["input" if g == INPUT else f"finger {g}"] = (
            sum(xs) / len(xs) - centre[0], sum(ys) / len(ys) - centre[1])
    return cell, ports, errors


def draw(labels=True):
    cell, ports, _ = drawing(labels)
    return cell, ports


if __name__ == "__main__":
    cell, ports, errors = drawing()
    for name, (dx, dy) in errors.items():
        print(f"{name:10s} centroid error {dx:+.4f} {dy:+.4f} um")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"size {x1 - x0:.2f} x {y1 - y0:.2f} um")
    for name, spots in ports.items():
        print(name, " ".join(f"({x:.3f}, {y:.3f})" for x, y in spots))
    kit.write(kit.ROOT / "build" / "gds" / f"{NAME}.gds", cell)
