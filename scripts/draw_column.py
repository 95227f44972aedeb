import re
import sys

import pya

COLUMN_PITCH = 4125
BIT_WIDTH = 2 * COLUMN_PITCH
TRACK = 420
DEVICE_GAP = 250
TAP_GAP = 600
GATE_REACH = 430


def nm(microns):
    return int(round(microns * 1000))


def device_sizes(cell):
    sizes = {}
    for line in open(f"spice/{cell}.spice"):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        width = re.search(r"\bw=([\d.e+-]+)(u?)", line)
        length = re.search(r"\bl=([\d.e+-]+)(u?)", line)
        if width and length:
            scale = [1.0 if match.group(2) else 1e6 for match in (width, length)]
            sizes[words[0].lower()] = (float(width.group(1)) * scale[0], float(length.group(1)) * scale[1])
    return sizes


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

# KIT LAYERS
(ACTIV, POLY, CONT, PSD, NWELL, METAL1, VIA1, METAL2, METAL2_PIN, VIA2, METAL3, EXTBLOCK) = (
    layout.layer(number, datatype) for number, datatype in
    ((1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (8, 0), (19, 0), (10, 0), (10, 2), (29, 0), (30, 0), (111, 0)))


def fail(message):
    print(f"draw_column: {message}", file=sys.stderr)
    sys.exit(1)


# KLayout carries on after a PCell error with an empty cell, and exits 0 on SystemExit
# with a message, so each variant is checked and a failure leaves by sys.exit(1).
def pcell(name, **parameters):
    variant = layout.create_cell(name, "SG13_dev", parameters)
    if variant is None or variant.bbox_per_layer(ACTIV).empty():
        fail(f"PCell {name} {parameters} drew nothing")
    return variant


def spans(cell, layer):
    found = set()
    shapes = cell.begin_shapes_rec(layer)
    while not shapes.at_end():
        if not shapes.shape().is_text():
            found.add(shapes.shape().bbox().transformed(shapes.trans()))
        shapes.next()
    return found


# DEVICES
# A device is one PCell with the net of each source/drain stripe from left to right and
# the net of each gate finger. Gates are vertical, and a row sends its stripes one way
# to their tracks and its gate contacts the other way.
class Device:
    def __init__(self, cell, stripes, gates, kind="nmos", name=""):
        self.cell = cell
        self.nets = stripes
        self.gate_nets = gates
        self.kind = kind
        self.name = name
        self.active = cell.bbox_per_layer(ACTIV)
        stripe_boxes = sorted({(box.left, box.right): box for box in spans(cell, METAL1)
                               if box.width() == 160 and box.height() >= 260}.values(), key=lambda box: box.left)
        self.stripes = stripe_boxes
        self.gates = sorted({(box.left, box.right): box for box in spans(cell, POLY)}.values(), key=lambda box: box.left)
        if kind in ("nmos", "pmos") and (len(self.stripes) != len(stripes) or len(self.gates) != len(gates)):
            fail(f"{name}: {len(self.stripes)} stripes and {len(self.gates)} gates drawn, "
                 f"{len(stripes)} and {len(gates)} named")


def mos(sizes, kind, name, stripes, gates, fingers=1, width=None):
    drawn_width, length = sizes[name] if width is None else (width, sizes[name][1])
    cell = pcell(kind, w=f"{drawn_width * fingers:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
    return Device(cell, stripes, gates, kind, name)


# The kit's ntap1 carries nBuLay, so the well tie is drawn from plain layers.
def well_tie(net):
    cell = layout.create_cell(f"ntap_{net}")
    cell.shapes(ACTIV).insert(pya.Box(0, 0, 360, 360))
    cell.shapes(CONT).insert(pya.Box(100, 100, 260, 260))
    cell.shapes(METAL1).insert(pya.Box(100, 50, 260, 310))
    device = Device(cell, [net], [], "ntap", "ntap")
    device.stripes = [pya.Box(100, 50, 260, 310)]
    return device


def substrate_tie(net):
    cell = pcell("ptap1", w="0.36u", l="0.36u")
    cell.shapes(PSD).insert(pya.Box(-70, -70, 430, 430))  # pSD grown to its 0.25 um2 minimum
    device = Device(cell, [net], [], "ptap", "ptap")
    device.stripes = [pya.Box(100, 50, 260, 310)]
    return device


# The kit's rppd has a contact head at each end. Its nets are the bottom head's and the
# top head's, and a resistor row sends each head to the zone on its side.
def resistor(length, bottom, top, name):
    cell = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": f"{length:.3f}u"})
    if cell is None or cell.bbox_per_layer(POLY).empty():
        fail(f"PCell rppd l={length} drew nothing")
    device = Device(cell, [bottom, top], [], "rppd", name)
    device.active = cell.bbox_per_layer(POLY)
    heads = sorted(spans(cell, METAL1), key=lambda box: box.bottom)
    device.stripes = [heads[0], heads[-1]]
    device.length = length
    return device


class Row:
    def __init__(self, devices, stripes="up", over=(), gaps=None):
        self.devices = devices
        self.direction = {"up": 1, "down": -1, "both": 0}[stripes]
        self.over = list(over)
        self.gaps = gaps or {}


class Tracks:
    def __init__(self, *nets):
        self.nets = list(nets)


# A drawn block placed whole inside another. Each of its ports drops on Metal3, in a column that
# is free inside it, to the track of the outer net in the zone on the drop's side; its own pin
# labels are left out, since the outer block names those nets.
class Instance:
    def __init__(self, block, ports, direction=-1, against=()):
        self.block = block
        self.ports = ports
        self.direction = direction
        self.against = against


# BLOCK
# Rows and track zones stack from the top down. A zone holds horizontal Metal2 tracks, one a
# net, reached by Metal1 risers from the row on its side; a net with tracks in several zones
# is joined by a vertical Metal3 line in a column of its own.
class Block:
    def __init__(self, name, width=BIT_WIDTH):
        self.name = name
        self.width = width
        self.cell = layout.create_cell(name)
        self.tracks = {}
        self.risers = []
        self.wells = []
        self.reserved = {}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(layer).insert(pya.Box(left, bottom, right, top))

    def build(self, stack, ports, columns=None, mirrored=()):
        zones = [{net: self.track(net) for net in item.nets} if isinstance(item, Tracks) else None
                 for item in stack]
        self.pending = []
        cursor = 0
        self.drops = []
        for index, item in enumerate(stack):
            if isinstance(item, Tracks):
                for net in item.nets:
                    cursor -= TRACK
                    zones[index][net]["y"] = cursor
                cursor -= TRACK // 2
                continue
            above = zones[index - 1] if index > 0 and zones[index - 1] is not None else {}
            below = zones[index + 1] if index + 1 < len(stack) and zones[index + 1] is not None else {}
            if isinstance(item, Instance):
                cursor = self.place_instance(item, cursor, above, below)
            else:
                cursor = self.place_row(item, cursor, above, below)
        # A net inside one shared diffusion (the middle of a series pair) needs no track.
        count = {}
        for arguments in self.pending:
            count[arguments[0]] = count.get(arguments[0], 0) + 1
        for arguments in self.pending:
            if count[arguments[0]] > 1 or arguments[0] in ports:
                self.riser(*arguments)
        for drop in self.drops:
            self.drop(*drop)
        self.join(columns or {}, mirrored)
        self.wells_and_ports(ports)

    def track(self, net, y=None):
        track = {"y": y, "left": None, "right": None}
        self.tracks.setdefault(net, []).append(track)
        return track

    def reach(self, track, x):
        track["left"] = x if track["left"] is None else min(track["left"], x)
        track["right"] = x if track["right"] is None else max(track["right"], x)

    def place_row(self, row, cursor, above, below):
        height = max(device.active.height() for device in row.devices)
        gaps = [row.gaps.get(index, TAP_GAP if device.kind.endswith("tap") or
                             row.devices[index - 1].kind.endswith("tap") else DEVICE_GAP)
                for index, device in enumerate(row.devices) if index > 0]
        total = sum(device.active.width() for device in row.devices) + sum(gaps)
        first, last = row.devices[0], row.devices[-1]
        extent = (total + first.active.left - first.cell.bbox().left + last.cell.bbox().right - last.active.right)
        if extent > self.width - 100:
            fail(f"{self.name}: a row is {extent} nm wide")
        if row.direction == 0:
            top = cursor - 200
            bottom = top - height
            gate_y, stripe_zone, gate_zone, over_y, end = None, {}, {}, [], bottom - 200
        elif row.direction == 1:
            top = cursor - 200
            bottom = top - height
            gate_y = bottom - GATE_REACH
            stripe_zone, gate_zone = dict(above), below
            over_y = [bottom + 150 + index * TRACK for index in range(len(row.over))]
            end = gate_y - 150
        else:
            gate_y = cursor - 350
            top = gate_y - GATE_REACH
            bottom = top - height
            stripe_zone, gate_zone = dict(below), above
            over_y = [top - 150 - index * TRACK for index in range(len(row.over))]
            end = bottom - 200
        if len(row.over) * TRACK > height + 150:
            fail(f"{self.name}: {len(row.over)} tracks over a row {height} nm tall")
        for net, y in zip(row.over, over_y):
            stripe_zone[net] = self.track(net, y)

        x = (self.width - total) // 20 * 10
        fills = {PSD: pya.Box(), EXTBLOCK: pya.Box()} if row.direction == 0 else {}
        for index, device in enumerate(row.devices):
            if index:
                x += gaps[index - 1]
            y = bottom - device.active.bottom if row.direction >= 0 else top - device.active.top
            trans = pya.Trans(x - device.active.left, y)
            self.cell.insert(pya.CellInstArray(device.cell.cell_index(), trans))
            if device.kind == "pmos":
                self.wells.append(device.cell.bbox().transformed(trans))
            if device.kind == "ntap":
                self.wells.append(device.cell.bbox().transformed(trans).enlarged(pya.Vector(300, 300)))
            if device.kind == "rppd":
                for layer in fills:
                    fills[layer] += device.cell.bbox_per_layer(layer).transformed(trans)
            for side, (net, stripe) in enumerate(zip(device.nets, device.stripes)):
                stripe = stripe.transformed(trans)
                direction = row.direction if device.kind != "rppd" else (-1, 1)[side]
                zone = stripe_zone if device.kind != "rppd" else (below, above)[side]
                start = stripe.top if direction == 1 else stripe.bottom
                self.pending.append((net, zone, stripe.center().x, start, direction, device.name, False, stripe))
            for net, gate in zip(device.gate_nets, device.gates):
                gate = gate.transformed(trans)
                self.gate_contact(gate, gate_y)
                self.pending.append((net, gate_zone, gate.center().x, gate_y, -row.direction, device.name, True))
            x += device.active.width()

        # Implant and block layers of a resistor row are filled across it, since the gaps
        # between segments of unequal length fall under their own spacing rules.
        for layer, fill in fills.items():
            self.box(layer, fill.left, fill.bottom, fill.right, fill.top)
        return end

    def grid(self):
        centre = self.width // 20 * 10
        offsets = [TRACK // 2 + index * TRACK for index in range((self.width // 2 - 300) // TRACK)]
        return sorted(x for offset in offsets for x in (centre - offset, centre + offset))

    def place_instance(self, item, cursor, above, below):
        inner = item.block
        bbox = inner.cell.bbox()
        copy = layout.create_cell(f"{inner.name}_in_{self.name}")
        copy.copy_tree(inner.cell)
        copy.shapes(METAL2_PIN).clear()
        dx = (self.width - bbox.width()) // 20 * 10 - bbox.left
        dy = cursor - 300 - bbox.top
        self.cell.insert(pya.CellInstArray(copy.cell_index(), pya.Trans(dx, dy)))
        self.wells += [box.moved(pya.Vector(dx, dy + inner.shift)) for box in getattr(inner, "wells", [])]
        placed = bbox.moved(pya.Vector(dx, dy))
        used = {}
        for x, spans in getattr(inner, "column_use", {}).items():
            used.setdefault(x + dx, []).extend((low + inner.shift + dy, high + inner.shift + dy) for low, high in spans)
        for port, net in item.ports.items():
            direction = -item.direction if port in item.against else item.direction
            zone = below if direction < 0 else above
            if net not in zone:
                fail(f"{self.name}: {inner.name}'s {port} needs a {net} track {'below' if direction < 0 else 'above'} it")
            tracks = sorted(inner.tracks[port], key=lambda track: track["y"] * direction)
            track = tracks[-1]
            y = track["y"] + inner.shift + dy
            edge = placed.bottom if direction < 0 else placed.top
            span = (min(y, edge) - 400, max(y, edge) + 400)
            free = [x for x in self.grid()
                    if all(span[0] > high + 250 or span[1] < low - 250 for low, high in used.get(x, []))]
            if not free:
                fail(f"{self.name}: no Metal3 column is free below {inner.name}'s {port}")
            # A long drop beside another column couples to it over its whole length, so a column
            # with free neighbours is taken where there is one.
            quiet = [x for x in free if x - TRACK in free and x + TRACK in free]
            x = min(quiet or free, key=lambda x: abs(x - (track["left"] + dx)))
            used.setdefault(x, []).append(span)
            self.box(METAL2, min(x, track["left"] + dx) - 145, y - 100, max(x, track["right"] + dx) + 145, y + 100)
            self.drops.append((net, zone, x, y, direction))
        return placed.bottom - 300

    def drop(self, net, zone, x, start, direction):
        track = zone[net]
        self.reach(track, x)
        y = track["y"]
        self.box(VIA2, x - 95, start - 95, x + 95, start + 95)
        self.box(VIA2, x - 95, y - 95, x + 95, y + 95)
        self.box(METAL3, x - 100, min(start, y) - 145, x + 100, max(start, y) + 145)
        self.reserved.setdefault(x, []).append((min(start, y) - 145, max(start, y) + 145))

    def gate_contact(self, gate, y):
        half = max(150, gate.width() // 2)
        x = gate.center().x
        self.box(POLY, gate.left, min(gate.bottom, y), gate.right, max(gate.top, y))
        self.box(POLY, x - half, y - 150, x + half, y + 150)
        self.box(CONT, x - 80, y - 80, x + 80, y + 80)

    # A riser runs from its pin to the track of its net in the zone on its side and ends in a
    # Via1 pad; a gate riser covers its contact with the 50 nm endcap.
    def riser(self, net, zone, x, start, direction, device, gate=False, pin=None):
        if net not in zone:
            fail(f"{self.name}: {device} needs a {net} track {'below' if direction < 0 else 'above'} it")
        track = zone[net]
        self.reach(track, x)
        y = track["y"]
        low, high = min(start, y - 105), max(start, y + 105)
        if gate:
            low, high = min(low, start - 130), max(high, start + 130)
        # Metal1 needs 0.09 um2, so a short riser grows away from its pin.
        while True:
            metal = pya.Region([pya.Box(x - 80, low, x + 80, high), pya.Box(x - 145, y - 105, x + 145, y + 105)])
            if pin is not None:
                metal.insert(pin)
            if metal.merged().area() >= 95000:
                break
            low, high = (low, high + 20) if direction > 0 else (low - 20, high)
        self.box(METAL1, x - 80, low, x + 80, high)
        self.box(METAL1, x - 145, y - 105, x + 145, y + 105)
        self.box(VIA1, x - 95, y - 95, x + 95, y + 95)
        self.risers.append((net, pya.Box(x - 145, low, x + 145, high)))

    # Columns are symmetric about the block's centre. A block may place nets in them by a signed
    # index (1 is the first column right of the centre, -1 the first left), and the rest take
    # the free column nearest their pins.
    def join(self, placed, mirrored=()):
        centre = self.width // 20 * 10
        offsets = [TRACK // 2 + index * TRACK for index in range((self.width // 2 - 300) // TRACK)]
        columns = {x: list(self.reserved.get(x, [])) for offset in offsets for x in (centre - offset, centre + offset)}
        order = sorted(self.tracks, key=lambda net: net not in placed)
        for net in order:
            track_list = self.tracks[net]
            if len(track_list) > 1:
                pins = [x for track in track_list for x in (track["left"], track["right"]) if x is not None]
                middle = sum(pins) / len(pins)
                ys = [track["y"] for track in track_list]
                span = (min(ys) - 145, max(ys) + 145)
                free = [x for x, taken in columns.items()
                        if all(span[0] > high + 250 or span[1] < low - 250 for low, high in taken)]
                if not free:
                    fail(f"{self.name}: no Metal3 column is free for {net}")
                column = min(free, key=lambda x: abs(x - middle))
                if net in placed:
                    index = placed[net]
                    column = centre + (1 if index > 0 else -1) * offsets[abs(index) - 1]
                    if column not in free:
                        fail(f"{self.name}: the Metal3 column of {net} is taken")
                columns[column].append(span)
                for track in track_list:
                    self.reach(track, column)
                    self.box(VIA2, column - 95, track["y"] - 95, column + 95, track["y"] + 95)
                if span[1] - span[0] < 760:
                    span = (span[0], span[0] + 760)
                self.box(METAL3, column - 100, span[0], column + 100, span[1])
        # A net and its mirror partner get mirrored extents on every track, so that each sees
        # the same neighbours over the same length.
        for net, partner in mirrored:
            ours = sorted(self.tracks[net], key=lambda track: -track["y"])
            theirs = sorted(self.tracks[partner], key=lambda track: -track["y"])
            if len(ours) != len(theirs):
                fail(f"{self.name}: {net} and {partner} have {len(ours)} and {len(theirs)} tracks")
            for one, other in zip(ours, theirs):
                left = min(one["left"], 2 * centre - other["right"])
                right = max(one["right"], 2 * centre - other["left"])
                one["left"], one["right"] = left, right
                other["left"], other["right"] = 2 * centre - right, 2 * centre - left
        for net, track_list in self.tracks.items():
            for track in track_list:
                if track["left"] is None:
                    fail(f"{self.name}: the {net} track at {track['y']} reaches nothing")
                left, right = track["left"] - 145, track["right"] + 145
                if right - left < 720:
                    right = left + 720
                self.box(METAL2, left, track["y"] - 100, right, track["y"] + 100)
        self.column_use = columns
        for index, (net, box) in enumerate(self.risers):
            for other, other_box in self.risers[index + 1:]:
                if net != other and box.enlarged(pya.Vector(179, 179)).overlaps(other_box):
                    fail(f"{self.name}: risers of {net} and {other} meet at {box.center()}")

    def wells_and_ports(self, ports):
        if self.wells:
            well = pya.Box()
            for box in self.wells:
                well += box
            self.box(NWELL, well.left, well.bottom, well.right, well.top)
        for net in ports:
            if net not in self.tracks:
                fail(f"{self.name}: port {net} has no track")
            track = self.tracks[net][0]
            x, y = track["left"], track["y"]
            self.cell.shapes(METAL2_PIN).insert(pya.Box(x - 145, y - 100, x + 145, y + 100))
            self.cell.shapes(METAL2_PIN).insert(pya.Text(net, pya.Trans(x, y)))

    def write(self, folder):
        self.cell.flatten(True)
        bbox = self.cell.bbox()
        self.shift = -bbox.bottom
        self.cell.transform(pya.Trans(0, self.shift))
        options = pya.SaveLayoutOptions()
        options.add_cell(self.cell.cell_index())
        layout.write(f"{folder}/{self.name}.gds", options)
        bbox = self.cell.bbox()
        print(f"{self.name}: {bbox.width() / 1000:.3f} x {bbox.height() / 1000:.3f} um")
        return self.cell


# Gaps that put each device of one row over its partner in the other, so that devices of unequal
# length still share their gate columns.
def aligned_gaps(upper, lower):
    gaps = ({}, {})
    for index in range(1, len(upper)):
        pitch = max((row[index - 1].active.width() + row[index].active.width()) // 2 + DEVICE_GAP
                    for row in (upper, lower))
        for row, row_gaps in zip((upper, lower), gaps):
            row_gaps[index] = pitch - (row[index - 1].active.width() + row[index].active.width()) // 2
    return gaps


# SENSE AMPLIFIER
# The input pair is eight fingers, a quarter of each device's width, in the order A A B B B B A A
# between dummies on VDD, so the pair has one centroid, its drains lie between tail stripes with
# equal junctions, and both halves of the block mirror each other. The latch pairs and the reset
# devices stand side by side in one orientation, and a dummy on the supply between the latch
# halves gives every latch stripe a supply neighbour, since a few tenths of a fF more on one latch
# node decide for it. The latch's PMOS and NMOS rows match device for device, so each gate column
# serves both.
def sense_amp():
    sizes = device_sizes("sense_amp")
    if sizes["xinr"] != sizes["xinb"]:
        fail("sense_amp: xinb and xinr differ")

    def half(name, stripes, gates):
        return mos(sizes, "pmos" if name.endswith("p") else "nmos", name, stripes, gates, width=sizes[name][0] / 2)

    pair_finger = sizes["xinb"][0] / 4
    pair = mos(sizes, "pmos", "xinb", ["TAIL", "LEFT", "TAIL", "RIGHT", "TAIL", "RIGHT", "TAIL", "LEFT", "TAIL"],
               ["BLM", "BLM", "VREFM", "VREFM", "VREFM", "VREFM", "BLM", "BLM"], fingers=8, width=pair_finger)
    # Latch columns: PMOS, NMOS, the PMOS stripes and the shared gate. The NMOS take the same
    # nets with the supply and the pair's drains on VSS.
    columns = [("xoutpn", "xoutnn", ["OUT_N", "VDD"], "XLB"),
               ("xbufpl", "xbufnl", ["XLB", "VDD"], "XL"),
               ("xlatpl", "xlatnl", ["LEFT", "XL"], "XR"),
               ("xlatpl", "xlatnl", ["VDD", "VDD"], "VDD"),
               ("xlatpr", "xlatnr", ["RIGHT", "XR"], "XL"),
               ("xbufpr", "xbufnr", ["VDD", "XRB"], "XR"),
               ("xoutp", "xoutn", ["VDD", "OUT"], "XRB")]
    grounded = {"VDD": "VSS", "LEFT": "VSS", "RIGHT": "VSS"}
    latch_p = [mos(sizes, "pmos", pmos, stripes, [gate]) for pmos, _, stripes, gate in columns]
    latch_n = [mos(sizes, "nmos", nmos, [grounded.get(net, net) for net in stripes], [grounded.get(gate, gate)])
               for _, nmos, stripes, gate in columns]
    gaps_p, gaps_n = aligned_gaps(latch_p, latch_n)

    block = Block("sense_amp")
    block.build([
        Tracks("SAE_N"),
        Row([half("xensp", ["SAE_N", "VDD"], ["SAE"]),
             mos(sizes, "pmos", "xtail", ["VDD", "TAIL", "VDD"], ["SAE_N", "SAE_N"], fingers=2,
                 width=sizes["xtail"][0] / 2),
             half("xensp", ["VDD", "SAE_N"], ["SAE"])], over=["VDD", "TAIL"]),
        Tracks("SAE", "SAE_N"),
        Tracks("VDD", "TAIL"),
        Row([mos(sizes, "pmos", "xinb", ["VDD", "VDD"], ["VDD"], width=pair_finger), pair,
             mos(sizes, "pmos", "xinb", ["VDD", "VDD"], ["VDD"], width=pair_finger)],
            over=["LEFT", "RIGHT"], gaps={1: 210, 2: 210}),
        Tracks("VDD", "BLM", "VREFM"),
        Row([well_tie("VDD"), well_tie("VDD")], over=["VDD"], gaps={1: 4000}),
        Tracks("LEFT", "OUT_N", "XLB", "XL", "XR", "XRB", "OUT", "RIGHT"),
        Row(latch_p, over=["VDD"], gaps=gaps_p),
        Tracks("VDD", "XLB", "XL", "XR", "XRB", "VSS"),
        Row(latch_n, stripes="down", over=["VSS"], gaps=gaps_n),
        Tracks("OUT_N", "XLB", "XL", "XR", "XRB", "OUT"),
        Tracks("LEFT", "XL", "XR", "RIGHT", "VSS", "SAE_N"),
        Row([substrate_tie("VSS"),
             half("xensn", ["SAE_N", "VSS"], ["SAE"]),
             mos(sizes, "nmos", "xrstl", ["LEFT", "VSS"], ["SAE_N"]),
             mos(sizes, "nmos", "xrstxl", ["XL", "VSS"], ["SAE_N"]),
             mos(sizes, "nmos", "xrstxr", ["VSS", "XR"], ["SAE_N"]),
             mos(sizes, "nmos", "xrstr", ["VSS", "RIGHT"], ["SAE_N"]),
             half("xensn", ["VSS", "SAE_N"], ["SAE"]),
             substrate_tie("VSS")], over=["VSS"], gaps={1: 500, 7: 500}),
        Tracks("SAE_N", "SAE"),
    ], ["BLM", "VREFM", "SAE", "OUT", "OUT_N", "VDD", "VSS"],
        # Each latch net's column mirrors its partner's, with quiet supplies between the latch and
        # the enables, whose edges would otherwise couple into one side only.
        columns={"XL": -1, "XR": 1, "XLB": -2, "XRB": 2, "VSS": -3, "VDD": 3, "SAE_N": -4, "SAE": 4,
                 "OUT_N": -5, "OUT": 5, "LEFT": -8, "RIGHT": 8},
        mirrored=[("XL", "XR"), ("LEFT", "RIGHT"), ("XLB", "XRB"), ("OUT_N", "OUT")])
    return block


# WRITE DRIVER
# The divider's segments stand in one row with the legs interleaved. This order puts the
# length-weighted centres of both legs within 1 nm of each other, so a gradient across
# the row moves both legs alike; segments of equal length sit closer.
DIVIDER_ORDER = ["xrdn1", "xrup1", "xrdn2", "xrup2", "xrlower0", "xrupper", "xrlower1", "xrlower2", "xrdn4", "xrup4"]


def divider(cell):
    segments = {}
    for line in open(f"spice/{cell}.spice"):
        words = line.split()
        if len(words) > 4 and words[4] == "rppd":
            segments[words[0].lower()] = words[1:3]
    return segments


def write_driver():
    sizes = device_sizes("write_driver")
    segments = divider("write_driver")
    if sorted(segments) != sorted(DIVIDER_ORDER):
        fail(f"write_driver: segments {sorted(segments)} are not those of the drawn row")

    # The chain's nodes alternate between the tracks above and below the row, so that
    # every node has one track there.
    chain = ["top"]
    for name in ["xrup4", "xrup2", "xrup1", "xrupper", "xrlower0", "xrlower1", "xrlower2", "xrdn4", "xrdn2", "xrdn1"]:
        chain.append(segments[name][1])
    upper_nodes = chain[0::2]
    resistors = []
    for name in DIVIDER_ORDER:
        first, second = segments[name]
        top, bottom = (first, second) if first in upper_nodes else (second, first)
        resistors.append(resistor(sizes[name][1], bottom, top, name))
    gaps = {index: 180 if resistors[index].length == resistors[index - 1].length else 400
            for index in range(1, len(resistors))}

    block = Block("write_driver")
    block.build([
        Tracks("up1", "up0"),
        Row([mos(sizes, "pmos", "xdata", ["VDD", "stack", "VDD"], ["D_N", "D_N"], fingers=2, width=sizes["xdata"][0] / 2),
             mos(sizes, "pmos", "xenable", ["top", "stack", "top"], ["WEN_N", "WEN_N"], fingers=2,
                 width=sizes["xenable"][0] / 2),
             mos(sizes, "pmos", "xshortup4", ["top", "up2"], ["trim2_n"]),
             mos(sizes, "pmos", "xshortup2", ["up2", "up1"], ["trim1_n"]),
             mos(sizes, "pmos", "xshortup1", ["up1", "up0"], ["trim0_n"])], over=["VDD", "stack", "top", "up2"]),
        Tracks("D_N", "WEN_N", "trim2_n", "trim1_n", "trim0_n"),
        Tracks("drive", "trim0_n", "trim1_n", "trim2_n"),
        Row([mos(sizes, "pmos", "xnorp1", ["VDD", "norm", "drive"], ["D_N", "WEN_N"], fingers=2),
             mos(sizes, "pmos", "xinv0p", ["VDD", "trim0_n"], ["TRIM0"]),
             mos(sizes, "pmos", "xinv1p", ["VDD", "trim1_n"], ["TRIM1"]),
             mos(sizes, "pmos", "xinv2p", ["VDD", "trim2_n"], ["TRIM2"]),
             well_tie("VDD")], over=["VDD"]),
        Tracks("D_N", "WEN_N", "TRIM0", "TRIM1", "TRIM2"),
        Tracks("drive", "trim2_n", "trim1_n", "trim0_n"),
        Row([mos(sizes, "nmos", "xfoot", ["foot", "VSS"], ["drive"]),
             mos(sizes, "nmos", "xshortdn4", ["dn4", "dn2"], ["trim2_n"]),
             mos(sizes, "nmos", "xshortdn2", ["dn2", "dn1"], ["trim1_n"]),
             mos(sizes, "nmos", "xshortdn1", ["dn1", "foot"], ["trim0_n"]),
             substrate_tie("VSS")], stripes="down", over=["VSS", "foot", "dn1", "dn2"]),
        Tracks("dn4"),
        Tracks("drive", "trim0_n", "trim1_n", "trim2_n"),
        Row([mos(sizes, "nmos", "xnorn1", ["VSS", "drive"], ["D_N"]),
             mos(sizes, "nmos", "xnorn2", ["VSS", "drive"], ["WEN_N"]),
             mos(sizes, "nmos", "xinv0n", ["VSS", "trim0_n"], ["TRIM0"]),
             mos(sizes, "nmos", "xinv1n", ["VSS", "trim1_n"], ["TRIM1"]),
             mos(sizes, "nmos", "xinv2n", ["VSS", "trim2_n"], ["TRIM2"]),
             substrate_tie("VSS")], over=["VSS"]),
        Tracks("D_N", "WEN_N", "TRIM0", "TRIM1", "TRIM2"),
        Tracks(*[node for node in upper_nodes]),
        Row(resistors, stripes="both", gaps=gaps),
        Tracks(*[node for node in chain[1::2]]),
    ], ["BL", "D_N", "WEN_N", "TRIM0", "TRIM1", "TRIM2", "VDD", "VSS"])
    return block


# PRECHARGE AND MUX
def precharge():
    sizes = device_sizes("precharge")
    block = Block("precharge", COLUMN_PITCH)
    block.build([
        Tracks("BL"),
        Row([mos(sizes, "nmos", "xpull", ["BL", "VSS"], ["PRE"]), substrate_tie("VSS")], over=["VSS"]),
        Tracks("PRE"),
    ], ["BL", "PRE", "VSS"])
    return block


# Both legs stand in one orientation, so that either half sees the same path.
def col_mux():
    sizes = device_sizes("col_mux")
    block = Block("col_mux")
    block.build([
        Tracks("BL0", "BL1", "BLM"),
        Row([mos(sizes, "nmos", "xpass0", ["BL0", "BLM"], ["COL_N"]),
             mos(sizes, "nmos", "xpass1", ["BL1", "BLM"], ["COL"]),
             substrate_tie("VSS")], over=["VSS"]),
        Tracks("COL_N", "COL"),
    ], ["BL0", "BL1", "COL", "COL_N", "BLM", "VSS"])
    return block


# OUTPUT LATCH AND CONTROL DRIVER
# Each NOR's series PMOS share a diffusion, drawn as one device of two fingers.
def dout_latch():
    sizes = device_sizes("dout_latch")
    block = Block("dout_latch")
    block.build([
        Tracks("STATE", "STATE_N", "DOUT"),
        Row([mos(sizes, "pmos", "xstatepa", ["VDD", "STATE_PULL", "STATE"], ["OUT_N", "STATE_N"], fingers=2),
             mos(sizes, "pmos", "xinvpa", ["VDD", "INVERSE_PULL", "STATE_N"], ["OUT", "STATE"], fingers=2),
             mos(sizes, "pmos", "xdrivep", ["VDD", "DOUT"], ["STATE_N"]),
             well_tie("VDD")], over=["VDD"]),
        Tracks("OUT_N", "STATE_N", "OUT", "STATE"),
        Row([mos(sizes, "nmos", "xstatena", ["VSS", "STATE"], ["OUT_N"]),
             mos(sizes, "nmos", "xstatenb", ["VSS", "STATE"], ["STATE_N"]),
             mos(sizes, "nmos", "xinvna", ["VSS", "STATE_N"], ["OUT"]),
             mos(sizes, "nmos", "xinvnb", ["VSS", "STATE_N"], ["STATE"]),
             mos(sizes, "nmos", "xdriven", ["VSS", "DOUT"], ["STATE_N"]),
             substrate_tie("VSS")], stripes="down", over=["VSS"]),
        Tracks("STATE", "STATE_N", "DOUT"),
    ], ["OUT", "OUT_N", "DOUT", "VDD", "VSS"])
    return block


def control_driver():
    sizes = device_sizes("control_driver")
    block = Block("control_driver")
    block.build([
        Row([mos(sizes, "pmos", "xinp", ["VDD", "mid"], ["IN"]),
             mos(sizes, "pmos", "xoutp", ["VDD", "OUT", "VDD", "OUT", "VDD"], ["mid"] * 4, fingers=4,
                 width=sizes["xoutp"][0] / 4),
             well_tie("VDD")], over=["VDD", "OUT", "mid"]),
        Tracks("IN", "mid"),
        Tracks("IN", "mid"),
        Row([mos(sizes, "nmos", "xinn", ["VSS", "mid"], ["IN"]),
             mos(sizes, "nmos", "xoutn", ["VSS", "OUT", "VSS"], ["mid"] * 2, fingers=2, width=sizes["xoutn"][0] / 2),
             substrate_tie("VSS")], stripes="down", over=["VSS", "OUT", "mid"]),
    ], ["IN", "OUT", "VDD", "VSS"])
    return block


# REFERENCE LOAD
# The reference line carries the drawn precharge and write driver blocks, held idle. It has no
# copied bitline: the driver's output drops 31 um through the driver, and with the joins below
# that wiring already weighs about what the array's bitline does. The driver's VDD inputs leave
# it upwards and its VSS inputs and output downwards, where its own columns are free.
def ref_load(built):
    sizes = device_sizes("ref_load")
    block = Block("ref_load")
    block.build([
        Tracks("VDD"),
        Instance(built["write_driver"], {"BL": "REFLINE", "D_N": "VDD", "WEN_N": "VDD", "TRIM0": "VSS",
                                         "TRIM1": "VSS", "TRIM2": "VDD", "VDD": "VDD", "VSS": "VSS"},
                 direction=1, against=["BL", "TRIM0", "TRIM1", "VSS"]),
        Tracks("REFLINE", "VSS"),
        Instance(built["precharge"], {"BL": "REFLINE", "PRE": "VSS", "VSS": "VSS"}),
        Tracks("VREF", "REFLINE", "VSS"),
        Row([mos(sizes, "nmos", "xfeed0", ["VREF", "REFLINE"], ["COL_N"]),
             mos(sizes, "nmos", "xfeed1", ["VREF", "REFLINE"], ["COL"]),
             substrate_tie("VSS")], over=["VSS"]),
        Tracks("COL_N", "COL"),
        Tracks("REFLINE", "VREFM"),
        Row([mos(sizes, "nmos", "xcells", ["REFLINE", "REFLINE"], ["VSS"]),
             mos(sizes, "nmos", "xpass0", ["REFLINE", "VREFM"], ["COL_N"]),
             mos(sizes, "nmos", "xpass1", ["REFLINE", "VREFM"], ["COL"]),
             substrate_tie("VSS")], over=["VSS"]),
        Tracks("COL_N", "COL", "VSS"),
    ], ["VREF", "COL", "COL_N", "VREFM", "VDD", "VSS"], columns={"VSS": 8})
    return block


# COLUMN
# One bit's column for a picture, from the array's edge down: a precharge on each column's
# centre, the two write drivers (each wider than its column, so one above the other), the
# mux, the reference load, the sense amplifier, the output latch and the D_N driver.
def column(built):
    top = layout.create_cell("column")
    y = 0
    for row in (["precharge", "precharge"], ["write_driver"], ["write_driver"], ["col_mux"], ["ref_load"],
                ["sense_amp"], ["dout_latch"], ["control_driver"]):
        height = max(built[name].cell.bbox().height() for name in row)
        y -= height + 1000
        for index, name in enumerate(row):
            cell = built[name].cell
            centre = (2 * index + 1) * COLUMN_PITCH // 2 if len(row) == 2 else BIT_WIDTH // 2
            x = centre - cell.bbox().center().x
            top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y - cell.bbox().bottom)))
    options = pya.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(f"{folder}/column.gds", options)
    print(f"column: {top.bbox().width() / 1000:.2f} x {top.bbox().height() / 1000:.2f} um")


folder = globals().get("folder", "build/gds")
built = {}
for builder in (sense_amp, write_driver, precharge, col_mux, dout_latch, control_driver):
    block = builder()
    block.write(folder)
    built[block.name] = block
block = ref_load(built)
block.write(folder)
built[block.name] = block
column(built)
