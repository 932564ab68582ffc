#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
GRID = 0.005
SD = 0.29  # contacted source or drain
DROP = 0.3  # met2 drop width
DROP_PITCH = 0.46
TRACK = 0.4  # met3 track width
TRACK_PITCH = 0.7


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []
        self.fixed = []

    def box(self, layer, x0, y0, x1, y1):
        number, kind = LAYER[layer]
        corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
        corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(corner0, corner1, layer=number, datatype=kind))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def pin(self, net, low, high, y, layer, prefer=None):
        self.pins.append(Pin(net, snap(low), snap(high), snap(y), layer, prefer))
        if low == high:
            self.fixed.append(snap(low))


class Pin:
    """where a drop may leave a device: any x in [low, high] at height y, landing on layer"""

    def __init__(self, net, low, high, y, layer, prefer=None):
        self.net, self.low, self.high, self.y, self.layer = net, low, high, y, layer
        self.prefer = (low + high) / 2 if prefer is None else prefer
        self.x = None


def cuts(canvas, layer, x, low, high, size, pitch):
    """a column of square cuts centred on x, spread over [low, high]; returns the span they cover"""
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch + size
    start = snap((low + high - span) / 2)
    for index in range(count):
        y = start + index * pitch
        canvas.box(layer, x - size / 2, y, x + size / 2, y + size)
    return start, start + span


def contact_column(canvas, x, low, high):
    """licon, li and mcon along a contacted stripe from low to high; returns the span that met1 must cover"""
    licon_low, licon_high = cuts(canvas, "licon", x, low, high, 0.17, 0.34)
    canvas.box("li", x - 0.085, licon_low - 0.08, x + 0.085, licon_high + 0.08)
    mcon_low, mcon_high = cuts(canvas, "mcon", x, licon_low - 0.08, licon_high + 0.08, 0.17, 0.36)
    return mcon_low - 0.06, mcon_high + 0.06


def poly_contact(canvas, x, y):
    canvas.square("poly", x, y, 0.33)
    canvas.square("licon", x, y, 0.17)
    canvas.square("npc", x, y, 0.37)
    canvas.square("li", x, y, 0.33)
    canvas.square("mcon", x, y, 0.17)
    canvas.square("met1", x, y, 0.32)


def via_stack(canvas, x, y, bottom, top):
    """vias with their landing pads from metal bottom up to metal top, all at one point"""
    metals = ["met1", "met2", "met3", "met4"]
    pads = {"met1": 0.32, "met2": 0.37, "met3": 0.38, "met4": 0.38}
    for index in range(metals.index(bottom), metals.index(top)):
        canvas.square(f"via{index + 1}", x, y, 0.15 if index == 0 else 0.2)
    for metal in metals[metals.index(bottom):metals.index(top) + 1]:
        canvas.square(metal, x, y, pads[metal])


class Mos:
    """one transistor with vertical fingers: gate contact on the left, sources to a bar below, drains to a bar above"""

    def __init__(self, name, polarity, nets, w, l, nf=1, lvt=False):
        self.name, self.polarity, self.w, self.l, self.nf, self.lvt = name, polarity, w, l, nf, lvt
        self.drain, self.gate, self.source, self.body = nets.split()
        self.finger = snap(w / nf)
        assert abs(self.finger * nf - w) < 1e-6, name
        self.width = nf * l + (nf + 1) * SD
        self.reach = max(self.width + 0.3, 1.6)
        self.left, self.right = -0.75, self.reach
        self.bottom, self.top = -0.75, self.finger + 1.15

    def draw(self, canvas, x, y):
        w, l, pitch = self.finger, self.l, self.l + SD
        canvas.box("diff", x, y, x + self.width, y + w)
        canvas.box("psdm" if self.polarity == "p" else "nsdm", x - 0.125, y - 0.125, x + self.width + 0.125, y + w + 0.125)
        if self.lvt:
            canvas.box("lvtn", x - 0.18, y - 0.18, x + self.width + 0.18, y + w + 0.18)

        # gates
        bar_low, bar_high = y + w + 0.2, y + w + 0.55
        for index in range(self.nf):
            left = x + SD + index * pitch
            canvas.box("poly", left, y - 0.15, left + l, bar_high)
        canvas.box("poly", x - 0.665, bar_low, x + self.width - SD, bar_high)
        gate_x, gate_y = x - 0.5, (bar_low + bar_high) / 2
        poly_contact(canvas, gate_x, gate_y)

        # sources and drains
        source_bar, drain_bar = (y - 0.75, y - 0.35), (y + w + 0.75, y + w + 1.15)
        for index in range(self.nf + 1):
            middle = x + index * pitch + SD / 2
            low, high = contact_column(canvas, middle, y + 0.06, y + w - 0.06)
            if index % 2 == 0:
                canvas.box("met1", middle - 0.13, source_bar[0], middle + 0.13, high)
            else:
                canvas.box("met1", middle - 0.13, low, middle + 0.13, drain_bar[1])
        canvas.box("met1", x - 0.1, source_bar[0], x + self.reach, source_bar[1])
        canvas.box("met1", x, drain_bar[0], x + self.reach, drain_bar[1])

        canvas.pin(self.gate, gate_x, gate_x, gate_y, "met1")
        canvas.pin(self.source, x - 0.1 + 0.16, x + self.reach - 0.16, sum(source_bar) / 2, "met1", prefer=x + 0.15)
        canvas.pin(self.drain, x + 0.16, x + self.reach - 0.16, sum(drain_bar) / 2, "met1", prefer=x + self.reach - 0.16)
        return [(x, y, x + self.width, y + w)]


class Tap:
    """a contacted well or substrate tap as tall as its row, with a bar on the channel side"""

    def __init__(self, net, polarity, height, facing):
        self.net, self.polarity, self.height, self.facing = net, polarity, height, facing
        self.left, self.right, self.bottom, self.top = -0.3, 1.2, -0.75, height + 1.15

    def draw(self, canvas, x, y):
        h = self.height
        canvas.box("tap", x, y, x + 0.41, y + h)
        canvas.box("nsdm" if self.polarity == "n" else "psdm", x - 0.125, y - 0.125, x + 0.535, y + h + 0.125)
        middle = x + 0.205
        low, high = contact_column(canvas, middle, y + 0.12, y + h - 0.12)
        bar = (y - 0.75, y - 0.35) if self.facing == "down" else (y + h + 0.75, y + h + 1.15)
        canvas.box("met1", middle - 0.16, min(bar[0], low), middle + 0.16, max(bar[1], high))
        canvas.box("met1", x - 0.1, bar[0], x + 1.1, bar[1])
        canvas.pin(self.net, x + 0.06, x + 0.94, sum(bar) / 2, "met1")
        return [(x, y, x + 0.41, y + h)]


class Row:
    """devices side by side; facing "down" has its channel below (bottoms aligned), "up" above (tops aligned)"""

    def __init__(self, canvas, x, y, facing, span, gap=0.6):
        self.canvas, self.x, self.y, self.facing, self.span, self.gap = canvas, x, y, facing, span, gap
        self.groups, self.last_tap = [], x
        self.low, self.high = y, y

    def well(self, net, polarity):
        """start a group of devices on one body; a pfet group gets its own nwell"""
        if self.groups:
            self.end_group()
            self.x += 1.6
        self.groups.append((net, polarity, []))
        self.tap()

    def tap(self):
        net, polarity, _ = self.groups[-1]
        self.place(Tap(net, "n" if polarity == "p" else "p", self.span, self.facing))
        self.last_tap = self.x

    def add(self, device):
        net, polarity, _ = self.groups[-1]
        assert isinstance(device, Mim) or (device.body, device.polarity) == (net, polarity), device.name

        # latch-up rules want every diffusion within 15 um of a tap
        if self.x + device.right - device.left - self.last_tap > 13:
            self.tap()
        origin = self.place(device)
        if self.x - self.last_tap > 13:
            self.tap()
        return origin

    def place(self, device):
        x = self.x - device.left
        # a gate drop can't move, so the device moves until its column is free
        if isinstance(device, Mos):
            while any(abs(x - 0.5 - other) < DROP_PITCH for other in self.canvas.fixed):
                x = snap(x + 0.05)
        y = self.y - device.bottom if self.facing == "down" else self.y - device.top
        self.groups[-1][2].extend(device.draw(self.canvas, x, y))
        self.low, self.high = min(self.low, y + device.bottom), max(self.high, y + device.top)
        self.x = x + device.right + self.gap
        return x, y

    def end_group(self):
        if self.x - self.last_tap > 2:
            self.tap()

    def close(self):
        self.end_group()
        for net, polarity, areas in self.groups:
            if polarity == "p" and areas:
                low, high = min(a[1] for a in areas) - 0.2, max(a[3] for a in areas) + 0.2
                grow = max(0, 1.0 - (high - low)) / 2
                self.canvas.box("nwell", min(a[0] for a in areas) - 0.2, low - grow, max(a[2] for a in areas) + 0.2, high + grow)


def resistors(canvas, x, y, names, length, pitch=1.0, stagger=0.5):
    """res_high_po 0.35 um wide and horizontal, one a row from y upwards; pins at the left heads, right heads returned"""
    head, width = 2.16, 0.35
    body = length - 0.16
    ends = []
    for index, (left_net, right_net) in enumerate(names):
        start = x + index * stagger + head
        middle = y + index * pitch + width / 2
        canvas.box("poly", start - head, middle - width / 2, start + body + head, middle + width / 2)
        canvas.box("polyres", start - 0.08, middle - width / 2, start + body + 0.08, middle + width / 2)
        for centre in (start - head / 2, start + body + head / 2):
            canvas.box("licon", centre - 1.0, middle - 0.095, centre + 1.0, middle + 0.095)
            canvas.box("li", centre - head / 2, middle - width / 2, centre + head / 2, middle + width / 2)
            cuts_x = [centre - 0.72 + 0.36 * k for k in range(5)]
            for cx in cuts_x:
                canvas.square("mcon", cx, middle, 0.17)
            canvas.box("met1", centre - head / 2, middle - width / 2, centre + head / 2, middle + width / 2)
        canvas.pin(left_net, start - head / 2, start - head / 2, middle, "met1")
        ends.append((start + body + head / 2, middle, right_net))
    low, high = x, x + (len(names) - 1) * stagger + 2 * head + body
    top = y + (len(names) - 1) * pitch + width
    canvas.box("psdm", low - 0.11, y - 0.11, high + 0.11, top + 0.11)
    canvas.box("npc", low - 0.095, y - 0.095, high + 0.095, top + 0.095)
    canvas.box("rpm", low - 0.2, y - 0.5, high + 0.2, top + 0.5)
    return ends


class Mim:
    """cap_mim_m3_1: bottom plate pin to the left, top plate brought out to the right on its own met3 pad"""

    def __init__(self, top_net, bottom_net, w, l):
        self.top_net, self.bottom_net, self.w, self.l = top_net, bottom_net, w, l
        self.left, self.right, self.bottom, self.top = -1.4, w + 2.3, -1.5, l + 1.5

    def draw(self, canvas, x, y):
        w, l = self.w, self.l
        canvas.box("capm", x, y, x + w, y + l)
        canvas.box("met3", x - 1.2, y - 0.14, x + w + 0.14, y + l + 0.14)
        canvas.box("met4", x, y, x + w, y + l)
        vias_x = [x + 0.5 + 0.8 * k for k in range(int((w - 1.0 - 0.2) / 0.8) + 1)]
        vias_y = [y + 0.5 + 0.8 * k for k in range(int((l - 1.0 - 0.2) / 0.8) + 1)]
        for vx in vias_x:
            for vy in vias_y:
                canvas.box("via3", vx, vy, vx + 0.2, vy + 0.2)
        pad_x = x + w + 1.8
        canvas.box("met4", x + w - 0.5, y + l - 0.8, pad_x + 0.25, y + l - 0.2)
        canvas.box("met3", pad_x - 0.25, y + l - 1.6, pad_x + 0.25, y + l - 0.2)
        canvas.square("via3", pad_x, y + l - 0.5, 0.2)
        canvas.pin(self.top_net, pad_x, pad_x, y + l - 1.3, "met3")
        canvas.pin(self.bottom_net, x - 0.7, x - 0.7, y + l - 0.5, "met3")
        return []


UNIT = 11.02
UNIT_PITCH = UNIT + 2.0
PLATE = 0.3
GROUPS = ["det_ref", "plate0", "plate1", "plate2", "plate3", "plate4"]
SWITCHES = [(2, 1), (4, 1), (8, 1), (16, 2), (32, 4)]


def dummy_groups(columns, rows):
    """the net of each core unit: 24 fixed units on det_ref and 1, 2, 4, 8 and 16 units on plate0 to plate4

    Every group but plate0 is made of pairs mirrored through the centre unit, which plate0 takes, so each
    group's centroid is the array's. Pairs are handed out from the centre outwards to the group furthest
    behind its share.
    """
    counts = {"det_ref": 24, "plate0": 1, "plate1": 2, "plate2": 4, "plate3": 8, "plate4": 16}
    centre = (columns // 2, rows // 2)
    cells = [(column, row) for row in range(rows) for column in range(columns)]
    first_half = [cell for cell in cells if cells.index(cell) < cells.index(centre)]
    first_half.sort(key=lambda cell: ((cell[0] - centre[0]) ** 2 + (cell[1] - centre[1]) ** 2, cell))
    net = {centre: "plate0"}
    given = {name: 0 for name in counts}
    given["plate0"] = 1
    pairs = sum(counts.values()) // 2
    for index, cell in enumerate(first_half):
        name = max((name for name in counts if given[name] < counts[name]),
                   key=lambda name: (counts[name] * (index + 1) / pairs - given[name], counts[name]))
        mirror = (2 * centre[0] - cell[0], 2 * centre[1] - cell[1])
        net[cell] = net[mirror] = name
        given[name] += 2
    return net


def dummy_array(canvas, x, y, columns=7, rows=13):
    """a 5 by 11 core of unit MIM capacitors, ringed by units whose plates are both on det_ref

    Each core unit has its own bottom plate, taken down by a met2 track under its column to det_ref's frame
    or, for the trimmed groups, to the channel below the array. Returns the riser point for replica_in,
    the frame's outline and the met2 tracks that end in the switches' channel.
    """
    margin = 1.6
    right, top = x + (columns - 1) * UNIT_PITCH + UNIT, y + (rows - 1) * UNIT_PITCH + UNIT
    core_left, core_bottom = x + UNIT_PITCH, y + UNIT_PITCH
    core_right, core_top = x + (columns - 2) * UNIT_PITCH + UNIT, y + (rows - 2) * UNIT_PITCH + UNIT
    net = dummy_groups(columns - 2, rows - 2)

    # det_ref frame under the ring
    canvas.box("met3", x - margin, y - margin, right + margin, core_bottom - 2.0 + PLATE)
    canvas.box("met3", x - margin, core_top + 2.0 - PLATE, right + margin, top + margin)
    canvas.box("met3", x - margin, y - margin, core_left - 2.0 + PLATE, top + margin)
    canvas.box("met3", core_right + 2.0 - PLATE, y - margin, right + margin, top + margin)

    # the core's top plates are reached by narrow met4 strips, since Magic counts met4 over a plate as wiring
    for column in range(1, columns - 1):
        middle = x + column * UNIT_PITCH + UNIT / 2
        canvas.box("met4", middle - 0.3, core_bottom, middle + 0.3, core_top + 1.4)
    canvas.box("met4", core_left, core_top + 0.6, core_right, core_top + 1.4)

    tracks = []
    for column in range(columns):
        feet = {}
        for row in range(rows):
            left, bottom = x + column * UNIT_PITCH, y + row * UNIT_PITCH
            canvas.box("capm", left, bottom, left + UNIT, bottom + UNIT)
            if 0 < column < columns - 1 and 0 < row < rows - 1:
                name = net[(column - 1, row - 1)]
                canvas.box("met3", left - PLATE, bottom - 0.6, left + UNIT + PLATE, bottom + UNIT + PLATE)
                for vy in range(5):
                    canvas.square("via3", left + UNIT / 2, bottom + 1.51 + 2.0 * vy, 0.2)
                track = left + 1.0 + 1.8 * GROUPS.index(name)
                canvas.square("via2", track, bottom - 0.35, 0.2)
                low, high = feet.get(name, (bottom - 0.35, bottom - 0.35))
                feet[name] = (min(low, bottom - 0.35), max(high, bottom - 0.35))
                continue
            for vx in range(5):
                for vy in range(5):
                    canvas.square("via3", left + 1.51 + 2.0 * vx, bottom + 1.51 + 2.0 * vy, 0.2)
            canvas.box("met4", left, bottom, left + UNIT, bottom + UNIT)

            # tie the top plate down to the bottom plate on the side away from the core
            middle_x, middle_y = left + UNIT / 2, bottom + UNIT / 2
            if row == rows - 1 or row == 0:
                edge = bottom + UNIT if row == rows - 1 else bottom
                sign = 1 if row == rows - 1 else -1
                canvas.box("met4", middle_x - 1.0, edge, middle_x + 1.0, edge + sign * 1.2)
                for k in (-0.6, 0, 0.6):
                    canvas.square("via3", middle_x + k, edge + sign * 0.8, 0.2)
            else:
                edge = left if column == 0 else left + UNIT
                sign = -1 if column == 0 else 1
                canvas.box("met4", edge, middle_y - 1.0, edge + sign * 1.2, middle_y + 1.0)
                for k in (-0.6, 0, 0.6):
                    canvas.square("via3", edge + sign * 0.8, middle_y + k, 0.2)

        # bottom plates: det_ref lands on the frame, the groups leave at the foot of the array
        for name, (low, high) in feet.items():
            track = x + column * UNIT_PITCH + 1.0 + 1.8 * GROUPS.index(name)
            if name == "det_ref":
                canvas.box("met2", track - DROP / 2, y - 0.8 - 0.185, track + DROP / 2, high + 0.185)
                canvas.square("via2", track, y - 0.8, 0.2)
            else:
                canvas.box("met2", track - DROP / 2, low - 0.185, track + DROP / 2, high + 0.185)
                canvas.fixed.append(snap(track))
                tracks.append(Pin(name, snap(track), snap(track), snap(low), "met2"))
    riser = x + 3 * UNIT_PITCH + UNIT + 1.0
    return riser, core_top + 1.0, (x - margin, y - margin, right + margin, top + margin), tracks


def dummy_switches(canvas, x, top, tracks):
    """the five group switches in a row below their channel, which meets det_ref's frame at its top edge"""
    first = len(canvas.pins)
    nets = ["dtrim0", "dtrim1", "dtrim2", "dtrim3", "dtrim4", "plate0", "plate1", "plate2", "plate3", "plate4",
            "det_ref"]
    channel = Channel(canvas, top - 1.2 - (len(nets) - 1) * TRACK_PITCH - 1.0, nets)

    # narrow straps up to the frame, since a wide one would need more room beside the plate4 track
    left, right = min(pin.low for pin in tracks), max(pin.low for pin in tracks)
    for step in range(int((right - left) / 8.0) + 1):
        strap = left + step * 8.0 + 0.9
        canvas.box("met3", strap - 0.5, channel.y["det_ref"] - TRACK / 2, strap + 0.5, top)
    canvas.box("met3", left - 1.0, channel.y["det_ref"] - TRACK / 2, right + 1.0, channel.y["det_ref"] + TRACK / 2)
    row = fill(Row(canvas, x, channel.bottom, "up", 8), [("vss", "n")] + [
        Mos(f"xswitch{bit}", "n", f"plate{bit} dtrim{bit} det_ref vss", w, 0.15, nf=nf)
        for bit, (w, nf) in enumerate(SWITCHES)])

    # the switches' tap reaches vss through the substrate, so its pins stay out of the channel
    pins = [pin for pin in canvas.pins[first:] if pin.net != "vss"]
    del canvas.pins[first:]
    channel.route(pins + tracks)
    for bit in range(5):
        name = f"dtrim{bit}"
        canvas.label("met3", name, sum(channel.span[name]) / len(channel.span[name]), channel.y[name])
    return row.low


class Channel:
    """horizontal met3 tracks, one a net, reached by vertical met2 drops"""

    def __init__(self, canvas, y, nets, extra=()):
        self.canvas, self.nets = canvas, list(nets)
        self.bottom = y
        self.y = {net: snap(y + 0.6 + index * TRACK_PITCH) for index, net in enumerate(self.nets)}
        self.top = snap(y + 1.2 + (len(self.nets) - 1) * TRACK_PITCH)
        self.span = {net: [] for net in self.nets}
        for net, x in extra:
            self.span[net].append(x)

    def route(self, pins):
        placed = []
        pins = sorted(pins, key=lambda pin: (pin.high - pin.low, pin.prefer))
        for pin in pins:
            track = self.y[pin.net]
            low, high = min(pin.y, track) - 0.25, max(pin.y, track) + 0.25
            steps = int(round((pin.high - pin.low) / 0.05))
            choices = sorted({snap(pin.low + 0.05 * k) for k in range(steps + 1)} | {snap(pin.high)},
                             key=lambda x: abs(x - pin.prefer))
            for x in choices:
                if all(abs(x - other) >= DROP_PITCH or top <= low or bottom >= high for other, bottom, top in placed):
                    break
            else:
                raise SystemExit(f"Error: no free column for {pin.net} at {pin.low:.2f} to {pin.high:.2f}, y {pin.y:.2f}")
            pin.x = x
            placed.append((x, low, high))
            self.drop(pin, track)
        for net, xs in self.span.items():
            if xs:
                left, right = min(xs) - 0.2, max(xs) + 0.2
                if right - left < 0.8:
                    left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
                self.canvas.box("met3", left, self.y[net] - TRACK / 2, right, self.y[net] + TRACK / 2)

    def drop(self, pin, track):
        x, canvas = pin.x, self.canvas
        ends = [track - 0.185, track + 0.185]
        if pin.layer == "met1":
            canvas.square("via1", x, pin.y, 0.15)
            ends += [pin.y - 0.16, pin.y + 0.16]
        elif pin.layer == "met3":
            canvas.square("via2", x, pin.y, 0.2)
            ends += [pin.y - 0.185, pin.y + 0.185]
        else:
            ends += [pin.y]
        canvas.box("met2", x - DROP / 2, min(ends), x + DROP / 2, max(ends))
        canvas.square("via2", x, track, 0.2)
        self.span[pin.net].append(x)


def fill(row, items):
    for item in items:
        if isinstance(item, tuple):
            row.well(*item)
        else:
            row.add(item)
    row.close()
    return row


def risers(canvas, nets, low, y):
    """pins at the foot of the block for the nets that leave it, in free columns from x = low"""
    ports, x = [], snap(low)
    for net in nets:
        while any(abs(x - other) < DROP_PITCH for other in canvas.fixed):
            x = snap(x + 0.05)
        canvas.pin(net, x, x, y, "met2")
        ports.append((net, x))
        x = snap(x + 0.6)
    return ports


def build_bias():
    """the shared bias terminations, with the nets that leave at the foot of the block"""
    canvas = Canvas("csa_bias")
    p, n = "p", "n"
    nets = ["vss", "ib_mid", "ib_low", "turn_low_main", "turn_low_replica", "ib", "turn_main", "turn_replica",
            "ib_main", "ib_replica", "turn_gate_main", "turn_gate_replica", "turn_high_main", "turn_high_replica",
            "feed_main", "feed_replica", "ifb_fast", "ifb", "vdd"]
    channel = Channel(canvas, 0, nets)
    upper = fill(Row(canvas, 0, channel.top, "down", 30), [
        ("vdd", p),
        Mos("xbypass_ifb", p, "vdd ifb vdd vdd", 12, 20),
        Mos("xdiode_ifb", p, "ifb ifb vdd vdd", 2, 8),
        Mos("xturn_diode_main", p, "turn_high_main turn_gate_main vdd vdd", 8, 2, lvt=True),
        Mos("xturn_pcascode_main", p, "turn_gate_main turn_main turn_high_main vdd", 24, 3, lvt=True),
        Mos("xfeed_main", p, "feed_main turn_gate_main vdd vdd", 7.5, 2, lvt=True),
        Mos("xfeed_cascode_main", p, "ib_main turn_main feed_main vdd", 22.5, 3, lvt=True),
        Mos("xfeed_cascode_replica", p, "ib_replica turn_replica feed_replica vdd", 22.5, 3, lvt=True),
        Mos("xfeed_replica", p, "feed_replica turn_gate_replica vdd vdd", 7.5, 2, lvt=True),
        Mos("xturn_pcascode_replica", p, "turn_gate_replica turn_replica turn_high_replica vdd", 24, 3, lvt=True),
        Mos("xturn_diode_replica", p, "turn_high_replica turn_gate_replica vdd vdd", 8, 2, lvt=True),
        Mos("xdiode_ifb_fast", p, "ifb_fast ifb_fast vdd vdd", 32, 4, nf=4),
        Mos("xbypass_ifb_fast", p, "vdd ifb_fast vdd vdd", 20, 20),
    ])
    heads(canvas, resistors(canvas, 0, upper.high + 2.0, [("ib", "ib_low"), ("turn_gate_main", "turn_main"),
                                                          ("turn_gate_replica", "turn_replica")], 25, pitch=1.2, stagger=2.0))
    lower = fill(Row(canvas, 0, 0, "up", 20), [
        ("vss", n),
        Mos("xbypass_main", n, "vss ib_main vss vss", 20, 20),
        Mos("xbias_main", n, "ib_main ib_main vss vss", 2.2, 2),
        Mos("xturn_main", n, "turn_low_main ib_low vss vss", 4, 1),
        Mos("xturn_cascode_main", n, "turn_main ib turn_low_main vss", 12, 3),
        Mos("xcascode_ib", n, "ib_low ib ib_mid vss", 12, 3),
        Mos("xdiode_ib", n, "ib_mid ib_low vss vss", 4, 1),
        Mos("xturn_cascode_replica", n, "turn_replica ib turn_low_replica vss", 12, 3),
        Mos("xturn_replica", n, "turn_low_replica ib_low vss vss", 4, 1),
        Mos("xbias_replica", n, "ib_replica ib_replica vss vss", 2.2, 2),
        Mos("xbypass_replica", n, "vss ib_replica vss vss", 20, 20),
    ])
    foot = lower.low - 1.0
    ports = risers(canvas, ["vss", "ib", "ib_main", "ib_replica", "ifb_fast", "ifb", "vdd"], lower.x + 0.5, foot)
    channel.route(canvas.pins)
    return canvas, ports, foot


def heads(canvas, ends):
    """pins at the right heads of single resistors"""
    for x, y, net in ends:
        canvas.pin(net, x - 1.0, x + 1.0, y, "met1")


def build_csa():
    """one csa without its input device, which sits in the shared row; out and fb are one net in the pair"""
    canvas = Canvas("csa")
    p, n = "p", "n"
    nets = ["rst", "start", "vss", "fold", "ib_quiet", "vcn", "pb_leg", "in", "out", "copy", "copy_fast_diode", "vref", "vcn_raw",
            "ib", "fast", "select_mid", "fast_b", "ib_half", "copy_fast", "tail_fast", "tail", "ifb_fast", "ifb",
            "pc_raw", "pb_raw", "load", "pc", "pb", "vdd"]
    channel = Channel(canvas, 0, nets)
    start = 4.0
    upper = fill(Row(canvas, start, channel.top, "down", 20), [
        ("vdd", p),
        Mos("xcap_pb", p, "vdd pb vdd vdd", 20, 20),
        Mos("xload", p, "load pb vdd vdd", 40, 2, nf=4),
        Mos("xcascode_p", p, "out pc load vdd", 48, 1, nf=4),
        Mos("xcap_pc", p, "vdd pc vdd vdd", 20, 20),
        Mos("xdiode_pb", p, "pb_raw pb_raw vdd vdd", 4, 2),
        Mos("xleg_vcn", p, "vcn_raw pc_raw vdd vdd", 1, 2),
        Mos("xleg_vref", p, "vref pb_raw vdd vdd", 4, 2),
        Mos("xdiode_pc", p, "pc_raw pc_raw vdd vdd", 1, 2),
        Mos("xselect_rst_p", p, "select_mid rst vdd vdd", 0.84, 0.15),
        Mos("xselect_fast_p", p, "fast_b fast select_mid vdd", 0.84, 0.15),
        Mos("xstart_p", p, "start fast_b vdd vdd", 0.84, 0.15),
        Mos("xtail", p, "tail ifb vdd vdd", 1, 8),
        Mos("xtail_fast", p, "tail_fast ifb_fast vdd vdd", 16, 4, nf=2),
        Mos("xtail_switch", p, "tail fast_b tail_fast vdd", 1, 0.15),
        Mos("xfeedback", p, "in vref tail vdd", 4, 4, lvt=True),
        Mos("xsense", p, "vss out tail vdd", 4, 4, lvt=True),
        Mos("xcopy_switch", p, "copy_fast_diode fast_b copy_fast vdd", 1, 0.15),
        Mos("xcopy_fast", p, "copy_fast ifb_fast vdd vdd", 16, 4, nf=2),
        Mos("xcopy", p, "copy ifb vdd vdd", 1, 8),
        Mos("xjoin_ifb_p", p, "ifb fast_b ifb_fast vdd", 1, 0.5),
        Mos("xclamp_high", p, "in in out vdd", 0.42, 1),
    ])
    filters = fill(Row(canvas, start + 0.3, upper.high + 1.0, "down", 0.42), [
        ("ib", p),
        Mos("xfilter_ib0", p, "ib vss ib_half ib", 0.42, 20),
        Mos("xfilter_ib1", p, "ib_half vss ib_quiet ib", 0.42, 20),
    ])
    ends = resistors(canvas, 0, filters.high + 2.0, [("pb_raw", "pb_half"), ("pb", "pb_half"), ("pc_raw", "pc_half"),
                                                     ("pc", "pc_half"), ("vcn_raw", "vcn_half"), ("vcn", "vcn_half")], 150)
    for first, second in zip(ends[::2], ends[1::2]):
        canvas.box("met1", first[0] - 0.5, first[1] - 0.175, second[0] + 0.5, second[1] + 0.175)
    lower = fill(Row(canvas, start, 0, "up", 20), [
        ("vss", n),
        Mos("xcap_ib0", n, "vss ib_quiet vss vss", 20, 20),
        Mos("xleg_pb", n, "pb_leg ib_quiet vss vss", 1.1, 2),
        Mos("xleg_pc", n, "pc_raw ib_quiet vss vss", 1.1, 2),
        Mos("xsink", n, "fold ib_quiet vss vss", 110, 2, nf=11),
        Mos("xcap_ib1", n, "vss ib_quiet vss vss", 20, 20),
        Mos("xbypass_ib", n, "ib start ib_quiet vss", 0.42, 0.15, lvt=True),
        Mos("xbypass_pb", n, "pb_raw start pb vss", 0.42, 0.15),
        Mos("xbypass_pc", n, "pc_raw start pc vss", 0.42, 0.15),
        Mos("xstart_pc", n, "pc_raw rst vss vss", 0.42, 1),
        Mos("xbypass_vcn", n, "vcn_raw start vcn vss", 0.42, 0.15, lvt=True),
        Mos("xdiode_vcn", n, "vcn_raw vcn_raw vss vss", 0.42, 3),
        Mos("xcap_vcn", n, "vss vcn vss vss", 20, 20),
        Mos("xcascode_n", n, "out vcn fold vss", 40, 1, nf=4),
        Mos("xdiode_vref", n, "vref vref vss vss", 5, 1),
        Mos("xselect_fast_n", n, "fast_b fast vss vss", 0.42, 0.15),
        Mos("xselect_rst_n", n, "fast_b rst vss vss", 0.42, 0.15),
        Mos("xstart_n", n, "start fast_b vss vss", 0.42, 0.15),
        Mos("xjoin_ifb_n", n, "ifb start ifb_fast vss", 1, 0.5, lvt=True),
        Mos("xdiode_half", n, "copy copy vss vss", 16, 4),
        Mos("xhalf", n, "in copy vss vss", 8.4, 4),
        Mos("xhalf_fast", n, "in copy_fast_diode vss vss", 4.55, 1),
        Mos("xdiode_half_fast", n, "copy_fast_diode copy_fast_diode vss vss", 8, 1),
        Mos("xclamp_low", n, "in in out vss", 0.42, 1),
        Mos("xleg_pb_cascode", n, "pb_raw vcn_raw pb_leg vss", 1, 1),
        Mim("out", "in", 10.4, 10.45),
    ])
    foot = lower.low - 1.0
    ports = risers(canvas, ["vss", "fold", "in", "out", "rst", "fast", "ib", "ifb", "ifb_fast", "vdd"],
                   lower.x + 0.5, foot)
    channel.route(canvas.pins)
    return canvas, ports, foot


def input_row(canvas, y):
    """both input devices, 50 fingers each, interdigitated about x = 0 with shorted dummies at the ends

    The row has 51 drain units, single fingers at the two ends and pairs of fingers between, taken by main and
    replica in turn. Both ends go to main, so each device is symmetric about the centre line and the two share
    one centroid. Main's gates join a bar above the row and replica's a bar below. Sources go up to met3 bands,
    and each drain net gets met2 bands of its own.
    """
    fingers, l, w = 100, 0.3, 20.0
    pitch = l + SD
    left = -snap((fingers * l + (fingers + 1) * SD) / 2)
    right = -left
    top = y + w
    owner = ["main" if ((finger + 1) // 2) % 2 == 0 else "replica" for finger in range(fingers)]

    canvas.box("diff", left, y, right, top)
    canvas.box("psdm", left - 2.0, y - 0.125, right + 2.0, top + 0.125)

    # gates, with a strap of li and met1 along each bar
    bars = {"main": (top + 0.4, top + 0.8), "replica": (y - 0.8, y - 0.4)}
    for finger in range(fingers):
        x = left + SD + finger * pitch
        low, high = bars[owner[finger]]
        canvas.box("poly", x, min(y - 0.15, low), x + l, max(top + 0.15, high))
        canvas.square("licon", x + l / 2, (low + high) / 2, 0.17)
        canvas.square("mcon", x + l / 2, (low + high) / 2, 0.17)
    for device, (low, high) in bars.items():
        first = owner.index(device)
        last = fingers - 1 - owner[::-1].index(device)
        x0, x1 = left + SD + first * pitch, left + SD + last * pitch + l
        middle = (low + high) / 2
        canvas.box("poly", x0, low, x1, high)
        canvas.box("npc", x0 - 0.1, middle - 0.185, x1 + 0.1, middle + 0.185)
        canvas.box("li", x0, middle - 0.165, x1, middle + 0.165)

    # sources and drains
    source_bands = [(0.5, 1.5), (9.5, 10.5), (18.5, 19.5)]
    drain_bands = {"main": [(3.0, 3.8), (13.5, 14.3)], "replica": [(5.7, 6.5), (16.2, 17.0)]}
    stripes = []
    for region in range(fingers + 1):
        x = left + region * pitch + SD / 2
        low, high = contact_column(canvas, x, y + 0.06, top - 0.06)
        canvas.box("met1", x - 0.13, low, x + 0.13, high)
        if region % 2:
            stripes.append(x)
        else:
            unit = region // 2
            device = "main" if unit % 2 == 0 else "replica"
            for band in drain_bands[device]:
                canvas.square("via1", x, y + sum(band) / 2, 0.15)

    # dummies: two fingers on an island at each end, every terminal on vq, gates tied on the side without a strap
    for side in (-1, 1):
        inner = left - 0.27 if side < 0 else right + 0.27
        outer = inner + side * (3 * SD + 2 * l)
        x0, x1 = min(inner, outer), max(inner, outer)
        bar = (y - 0.8, y - 0.4) if side < 0 else (top + 0.4, top + 0.8)
        canvas.box("diff", x0, y, x1, top)
        for k in range(2):
            gx = x0 + SD + k * pitch
            canvas.box("poly", gx, min(bar[0], y - 0.15), gx + l, max(bar[1], top + 0.15))
        canvas.box("poly", x0 + SD, bar[0], x1 - SD, bar[1])
        gate_x, gate_y = x0 + pitch + SD / 2, sum(bar) / 2
        for k in range(3):
            x = x0 + k * pitch + SD / 2
            low, high = contact_column(canvas, x, y + 0.06, top - 0.06)
            if k == 1:
                low, high = min(low, gate_y - 0.16), max(high, gate_y + 0.16)
            canvas.box("met1", x - 0.13, low, x + 0.13, high)
            stripes.append(x)
        canvas.square("licon", gate_x, gate_y, 0.17)
        canvas.square("npc", gate_x, gate_y, 0.37)
        canvas.square("li", gate_x, gate_y, 0.33)
        canvas.square("mcon", gate_x, gate_y, 0.17)
        canvas.square("met1", gate_x, gate_y, 0.32)

    # well taps: a stripe at each end and one along each side, which the latch-up rules need
    tap_left, tap_right = left - 0.27 - 3 * SD - 2 * l - 0.6 - 0.41, right + 0.27 + 3 * SD + 2 * l + 0.6
    for x in (tap_left, tap_right):
        canvas.box("tap", x, y, x + 0.41, top)
        low, high = contact_column(canvas, x + 0.205, y + 0.12, top - 0.12)
        canvas.box("met1", x + 0.045, low, x + 0.365, high)
        stripes.append(x + 0.205)
    rails = [(top + 1.3, top + 1.71), (y - 1.71, y - 1.3)]
    for low, high in rails:
        canvas.box("tap", tap_left, low, tap_right + 0.41, high)
        middle = (low + high) / 2
        count = int((tap_right - tap_left) / 0.6)
        for k in range(count):
            x = tap_left + 0.6 + 0.6 * k
            canvas.square("licon", x, middle, 0.17)
            canvas.square("mcon", x, middle, 0.17)
        canvas.box("li", tap_left + 0.3, middle - 0.085, tap_right + 0.1, middle + 0.085)
        canvas.box("met1", tap_left + 0.3, middle - 0.16, tap_right + 0.1, middle + 0.16)
        for k in range(0, count, 4):
            x = tap_left + 0.6 + 0.6 * k
            via_stack(canvas, x, middle, "met1", "met3")
    canvas.box("nsdm", tap_left - 0.125, y - 0.125, tap_left + 0.535, top + 0.125)
    canvas.box("nsdm", tap_right - 0.125, y - 0.125, tap_right + 0.535, top + 0.125)
    for low, high in rails:
        canvas.box("nsdm", tap_left - 0.125, low - 0.125, tap_right + 0.535, high + 0.125)
    canvas.box("nwell", tap_left - 0.3, rails[1][0] - 0.3, tap_right + 0.71, rails[0][1] + 0.3)

    # vq: every source stripe, dummy and tap goes up to the met3 bands, joined by a spine on the left
    fold_main, vq_spine, gate_main = tap_left - 0.8, tap_left - 1.6, tap_left - 2.4
    fold_replica, gate_replica = tap_right + 1.2, tap_right + 2.0
    bands = [(y + low, y + high) for low, high in source_bands] + [(low - 0.2, high + 0.2) for low, high in rails]
    for x in stripes:
        for low, high in source_bands:
            canvas.square("via1", x, y + (low + high) / 2, 0.15)
            canvas.square("met2", x, y + (low + high) / 2, 0.37)
            canvas.square("via2", x, y + (low + high) / 2, 0.2)
    for low, high in bands:
        canvas.box("met3", vq_spine - 0.4, low, tap_right + 0.8, high)
    canvas.box("met3", vq_spine - 0.4, bands[4][0], vq_spine + 0.4, bands[3][1])

    # drains to their spines, gate straps out to the sides
    for device, spine in (("main", fold_main), ("replica", fold_replica)):
        units = [region for region in range(0, fingers + 1, 2) if (region // 2) % 2 == (0 if device == "main" else 1)]
        first, last = left + units[0] * pitch + SD / 2, left + units[-1] * pitch + SD / 2
        for low, high in drain_bands[device]:
            canvas.box("met2", min(first - 0.2, spine - 0.15), y + low, max(last + 0.2, spine + 0.15), y + high)
        bands_y = [y + value for band in drain_bands[device] for value in band]
        canvas.box("met2", spine - 0.15, min(bands_y), spine + 0.15, max(bands_y))
    main_bar, replica_bar = sum(bars["main"]) / 2, sum(bars["replica"]) / 2
    canvas.box("met1", gate_main - 0.2, main_bar - 0.16, right, main_bar + 0.16)
    canvas.box("met1", left, replica_bar - 0.16, gate_replica + 0.2, replica_bar + 0.16)

    canvas.pin("fold_main", fold_main, fold_main, y + sum(drain_bands["main"][1]) / 2, "met2")
    canvas.pin("fold_replica", fold_replica, fold_replica, y + sum(drain_bands["replica"][1]) / 2, "met2")
    canvas.pin("vq", vq_spine, vq_spine, sum(bands[3]) / 2, "met3")
    canvas.pin("det_in", gate_main, gate_main, main_bar, "met1")
    canvas.pin("replica_in", gate_replica, gate_replica, replica_bar, "met1")
    return rails[1][0] - 0.5, rails[0][1] + 0.5


def build():
    csa, csa_ports, csa_foot = build_csa()
    bias, bias_ports, bias_foot = build_bias()
    top = Canvas("csa_pair")

    # input row, the dummy array below it, the bias block to the left, the two csas above the channel
    row_low, row_high = input_row(top, 0)
    riser, riser_y, outline, tracks = dummy_array(top, -(UNIT_PITCH * 3 + UNIT / 2), row_low - 3.0 - 12 * UNIT_PITCH - UNIT - 1.6)
    dummy_switches(top, -10.0, outline[1], tracks)
    nets = ["replica_in", "det_in", "fold_main", "fold_replica", "vq", "sig", "ref", "ib", "ib_main", "ib_replica",
            "ifb", "ifb_fast", "csa_rst", "fb_fast", "vdd", "vss"]
    channel = Channel(top, row_high + 1.0, nets, extra=[("replica_in", riser)])
    top.box("met4", riser - 0.4, riser_y, riser + 0.4, channel.y["replica_in"] + 0.4)
    top.square("via3", riser, channel.y["replica_in"], 0.2)

    gap = 1.5
    high_x = csa.cell.bounding_box()[1][0]
    y = channel.top - csa_foot
    sides = {"main": {"in": "det_in", "out": "sig", "ib": "ib_main", "fold": "fold_main"},
             "replica": {"in": "replica_in", "out": "ref", "ib": "ib_replica", "fold": "fold_replica"}}
    common = {"rst": "csa_rst", "fast": "fb_fast"}
    for side, names in sides.items():
        if side == "main":
            origin = (-gap - high_x, y)
            top.cell.add(gdstk.Reference(csa.cell, origin))
            place = lambda x: origin[0] + x
        else:
            origin = (gap + high_x, y)
            top.cell.add(gdstk.Reference(csa.cell, origin, rotation=3.141592653589793, x_reflection=True))
            place = lambda x: origin[0] - x
        for net, x in csa_ports:
            top.pin(names.get(net, common.get(net, net)), place(x), place(x), channel.top, "met2")

    bias_right = outline[0] - 3.0
    bias_box = bias.cell.bounding_box()
    origin = (bias_right - bias_box[1][0], channel.bottom + bias_foot)
    top.cell.add(gdstk.Reference(bias.cell, origin, x_reflection=True))
    for net, x in bias_ports:
        top.pin(net, origin[0] + x, origin[0] + x, channel.bottom, "met2")

    channel.route(top.pins)
    for net in ["det_in", "sig", "ref", "vq", "csa_rst", "fb_fast", "ib", "ifb", "ifb_fast", "vdd", "vss"]:
        top.label("met3", net, sum(channel.span[net]) / len(channel.span[net]), channel.y[net])
    top.label("met3", "det_ref", outline[0] + 1.0, outline[1] + 1.0)
    return [top.cell, csa.cell, bias.cell]


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/layout/csa_pair.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    for cell in build():
        library.add(cell)
    library.write_gds(out)


if __name__ == "__main__":
    main(sys.argv)
