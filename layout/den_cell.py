#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# den_cell.py  placed and wired layout of the denominator cell
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

import netlist  # noqa: E402

SOURCES = ["cells/den_cell.spice", "cells/ota.spice", "cells/phase_driver.spice",
           "cells/phase_delay.spice", "cells/trim_bank.spice"]

# ---------------------------------------------------------------- layers

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
VIA_SIZE = 0.19

# ---------------------------------------------------------------- placement rules, um

DEVICE_GAP      = 1.0     # between device boxes in a row
ROW_LENGTH      = 240.0   # a row wraps beyond this
TAP_MARGIN      = 1.5     # tap strip beyond the first and last device
TRACK_SPACE     = 0.5
TRUNK_SPACE     = 1.2     # wider than the tracks, for less coupling over the long runs
RISER_LEFT      = -2.0    # risers stay right of the trunk field
TRACK_WIDTH     = 0.3
POWER_WIDTH     = 1.2
TRUNK_WIDTH     = 0.4
POWER_TRUNK     = 2.0
STRAP_WIDTH     = 0.28
CHANNEL_MARGIN  = 0.8
CAP_GAP         = 2.5     # between MIM edges, for the TopMetal1 space
POWER           = ("vss", "vdd", "vddh")
SHIELD          = "vss shield"   # a track slot for a vss shield, never a net name

# Pairs drawn as single-finger units in the order ABBA, so that both halves
# see the same gradients.
INTERDIGITATED = (("xa/xinp", "xa/xinn"), ("xa/xsnkn", "xa/xsnkp"))

# Row order of the blocks: the cell's own switches and the trim bank beside
# the capacitors, the amplifier last, the drivers between
BLOCK_ORDER = {"": 0, "trim_bank": 0, "ota": 2}

# Capacitor families drawn common-centroid in one array with a dummy ring
ARRAY_FAMILIES = ("c10", "c12", "c13", "c21", "c22")

# The OTA's clock delay capacitors take a row of their own, so that their
# 3.3 V clock tracks never run beside the common-mode feedback nets. Their
# wiring is part of that clock delay, to which the pole cell's taps at the
# slow corners are sensitive, so they start where the OTA's capacitor row
# ends and keep tracks of about the length that they had beside it.
OWN_ROW = ("xa/xcda", "xa/xcdb")


class LayoutError(RuntimeError):
    pass


@dataclass
class Terminal:
    net: str
    x: float
    y: float          # end of the strap at the device, row coordinates
    side: str         # "up" or "down"
    layer: str        # strap layer, Metal2 or Metal4


@dataclass
class Row:
    kind: str
    shapes: list = field(default_factory=list)       # (layer, DBox) in row coordinates
    instances: list = field(default_factory=list)    # (cell index, x, y)
    terminals: list = field(default_factory=list)
    plates: list = field(default_factory=list)       # (top net, bottom net, MIM DBox) in row coordinates
    bottom: float = 0.0
    top: float = 0.0
    y: float = 0.0
    floor: float = 0.0                               # least height of the channel below

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))


def snap(value, grid=0.005):
    return round(value / grid) * grid


def via(row, layer, x, y):
    half = VIA_SIZE / 2
    row.box(layer, x - half, y - half, x + half, y + half)


# ---------------------------------------------------------------- kit cells

class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cells = {}
        self.index = {name: layout.layer(*spec) for name, spec in LAYER.items()}

    def cell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"PCell {name} {params} was not made")
            self.cells[key] = cell.cell_index()
        return self.cells[key]

    def region(self, cell_index, layer):
        region = pya.Region(self.layout.cell(cell_index).begin_shapes_rec(self.index[layer]))
        return region.merged()

    def boxes(self, cell_index, layer):
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in self.region(cell_index, layer).each()]
        return sorted(boxes, key=lambda box: box.left)


# ---------------------------------------------------------------- transistor rows

@dataclass
class Unit:
    device: netlist.Device
    w: float          # total width of this PCell
    ng: int


def mos_units(devices):
    """PCell units in row order, the interdigitated pairs split into fingers."""
    by_name = {device.name: device for device in devices}
    paired = {name for pair in INTERDIGITATED for name in pair}
    units, done = [], set()
    for device in devices:
        if device.name in done:
            continue
        pair = next((p for p in INTERDIGITATED if device.name in p), None)
        if pair and all(name in by_name for name in pair):
            first, second = (by_name[name] for name in pair)
            if (first.ng, first.w, first.l, first.kind) != (second.ng, second.w, second.l, second.kind):
                raise LayoutError(f"{pair} differ in size, so they cannot be interdigitated")
            finger = snap(first.w / first.ng, 0.01)
            for index in range(first.ng):
                a, b = (first, second) if index % 2 == 0 else (second, first)
                units += [Unit(a, finger, 1), Unit(b, finger, 1)]
            done.update(pair)
        elif device.name in paired:
            raise LayoutError(f"{device.name} has lost its pair")
        else:
            units.append(Unit(device, snap(device.w / device.ng, 0.01) * device.ng, device.ng))
            done.add(device.name)
    return units


def mos_row(kit, kind, bulk, units):
    """One row of transistors of one kind and bulk, with its tap strip."""
    row = Row(kind)
    hv = kind.endswith("HV")
    pmos = kind.startswith("pmos")
    x, tallest = 0.0, 0.0
    for unit in units:
        device = unit.device
        params = {"w": f"{unit.w:.3f}u", "l": f"{snap(device.l):.3f}u", "ng": unit.ng}
        cell = kit.cell(kind, params)
        frame = kit.layout.cell(cell).dbbox()
        active = kit.region(cell, "Activ").bbox().to_dtype(kit.layout.dbu)
        dx = x - frame.left
        row.instances.append((cell, dx, -active.bottom))
        height = active.height()
        tallest = max(tallest, height)

        # source and drain pads above the stripes
        stripes = [box for box in kit.boxes(cell, "Metal1") if box.height() >= height - 0.01]
        drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
        for index, stripe in enumerate(stripes):
            cx = dx + stripe.center().x
            row.box("Metal1", cx - 0.15, height - 0.30, cx + 0.15, height + 0.55)
            via(row, "Via1", cx, height + 0.30)
            row.terminals.append(Terminal(source if index % 2 == 0 else drain, cx, height + 0.15, "up", "Metal2"))

        # gate fingers joined by a bar below the active area, one contact
        fingers = kit.boxes(cell, "GatPoly")
        left, right = dx + fingers[0].left, dx + fingers[-1].right
        cx = snap((left + right) / 2)
        row.box("GatPoly", min(left, cx - 0.15), -0.72, max(right, cx + 0.15), -0.18)
        row.box("Cont", cx - 0.08, -0.62, cx + 0.08, -0.46)
        row.box("Metal1", cx - 0.15, -1.22, cx + 0.15, -0.41)
        via(row, "Via1", cx, -1.07)
        row.terminals.append(Terminal(gate, cx, -0.92, "down", "Metal2"))
        x = dx + frame.right + DEVICE_GAP

    end = x - DEVICE_GAP
    tap_left, tap_right = -TAP_MARGIN, end + TAP_MARGIN
    row.box("Activ", tap_left, -2.30, tap_right, -1.86)
    row.box("Metal1", tap_left, -2.22, tap_right, -1.94)
    count = int((tap_right - tap_left - 0.44) / 0.5) + 1
    for index in range(count):
        cx = tap_left + 0.22 + index * 0.5
        row.box("Cont", cx - 0.08, -2.16, cx + 0.08, -2.00)
    for cx in (tap_left + 0.5, tap_right - 0.5):
        via(row, "Via1", cx, -2.08)
        row.terminals.append(Terminal(bulk, cx, -1.93, "down", "Metal2"))
    if pmos:
        row.box("NWell", tap_left - 0.7, -3.0, tap_right + 0.7, tallest + 0.9)
    else:
        row.box("pSD", tap_left - 0.18, -2.48, tap_right + 0.18, -1.68)
    if hv:
        row.box("ThickGateOx", -0.7, -1.0, end + 0.7, tallest + (0.9 if pmos else 0.6))
    row.bottom, row.top = -3.2, tallest + 1.0
    return row


def resistor_row(kit, devices):
    row = Row("rhigh")
    x, tallest = 0.0, 0.0
    for device in devices:
        cell = kit.cell(device.kind, {"w": f"{snap(device.w):.3f}u", "l": f"{snap(device.l):.3f}u"})
        frame = kit.layout.cell(cell).dbbox()
        dx = x - frame.left
        row.instances.append((cell, dx, 0.0))
        length = snap(device.l)
        tallest = max(tallest, length)
        cx = dx + snap(device.w) / 2
        row.box("Metal1", cx - 0.15, -1.0, cx + 0.15, -0.15)
        via(row, "Via1", cx, -0.75)
        row.terminals.append(Terminal(device.nets[0], cx, -0.60, "down", "Metal2"))
        row.box("Metal1", cx - 0.15, length + 0.15, cx + 0.15, length + 1.0)
        via(row, "Via1", cx, length + 0.75)
        row.terminals.append(Terminal(device.nets[1], cx, length + 0.60, "up", "Metal2"))
        x = dx + frame.right + DEVICE_GAP
    row.bottom, row.top = -1.4, tallest + 1.4
    return row


# ---------------------------------------------------------------- capacitor rows

def cap_cell(row, kit, x, w, l, top_net, bottom_net, y=0.0):
    """One cap_cmim with its plates brought down to Metal4 straps."""
    cell = kit.cell("cmim", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})
    row.instances.append((cell, x, y))
    row.plates.append((top_net, bottom_net, pya.DBox(x, y, x + w, y + l)))
    plate = kit.boxes(cell, "TopMetal1")[0]
    bottom = kit.boxes(cell, "Metal5")[0]

    # bottom plate, Metal5 down to Via4 at its left corner
    row.box("Metal5", x + bottom.left, -2.1, x + 0.4, y + bottom.bottom + 0.1)
    via(row, "Via4", x - 0.1, -1.75)
    row.box("Metal4", x - 0.25, -1.9, x + 0.05, -1.55)
    row.terminals.append(Terminal(bottom_net, x - 0.1, -1.55, "down", "Metal4"))

    # top plate, TopMetal1 down to TopVia1, then Metal5 to Via4
    # The kit draws the top plate of a small MIM inset from its edge, so the
    # strap is placed inside the plate that the PCell drew.
    xt = x + max(0.55, plate.left)
    if xt + 1.64 > x + plate.right:
        raise LayoutError(f"a {w:.2f} um plate is too narrow for its top-plate strap")
    row.box("TopMetal1", xt, -4.4, xt + 1.64, y + plate.bottom + 0.5)
    row.box("TopVia1", xt + 0.61, -3.81, xt + 1.03, -3.39)
    row.box("Metal5", xt + 0.45, -4.9, xt + 1.19, -2.6)
    via(row, "Via4", xt + 0.82, -4.6)
    row.box("Metal4", xt + 0.67, -4.75, xt + 0.97, -4.4)
    row.terminals.append(Terminal(top_net, xt + 0.82, -4.4, "down", "Metal4"))


def cap_row(kit, entries, pitch, height):
    """Capacitors in slots of equal pitch; an entry is (w, l, top, bottom) or None.

    A plate smaller than the slot is centred in it both ways, so that a
    mirrored pair of small plates keeps its centroid on the array centre.
    """
    row = Row("cmim")
    for slot, entry in enumerate(entries):
        if entry is None:
            continue
        w, l, top, bottom = entry
        x = slot * pitch + (pitch - CAP_GAP - w) / 2
        cap_cell(row, kit, snap(x), w, l, top, bottom, snap((height - l) / 2))
    row.bottom, row.top = -5.2, height + 1.0
    return row


def family(device):
    """Array family and side of a capacitor, from its top-plate net."""
    top = device.nets[0]
    if "/" in device.name:
        return None, None
    for name in ARRAY_FAMILIES:
        if top in (f"{name}tp", f"{name}tn"):
            return name, top[-1]
    return None, None


def centroid_array(groups, dummy, columns):
    """Slots of a common-centroid array, mirrored pairs dealt out in turn.

    groups maps (family, side) to its capacitors. Each pair of slots
    mirrored through the centre takes two plates of one size from one side,
    so every side's centroid sits on the centre. A side with an odd number
    of plates of some size cannot be placed so, and is refused.
    """
    count = sum(len(caps) for caps in groups.values())
    rows = max(1, math.ceil(count / columns))
    if rows * columns % 2:
        rows += 1
    slots = [(r, c) for r in range(rows) for c in range(columns)]
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    slots.sort(key=lambda rc: ((rc[0] - centre[0]) ** 2 + (rc[1] - centre[1]) ** 2, rc))
    pairs, seen = [], set()
    for r, c in slots:
        if (r, c) in seen:
            continue
        mirror = (rows - 1 - r, columns - 1 - c)
        seen.update({(r, c), mirror})
        pairs.append(((r, c), mirror))

    # plates of one side and size
    remaining = {}
    for key, caps in sorted(groups.items()):
        for cap in caps:
            remaining.setdefault((key, snap(cap.w), snap(cap.l)), []).append(cap)
    for (key, w, l), caps in remaining.items():
        if len(caps) % 2:
            raise LayoutError(f"{key[0]} side {key[1]} has {len(caps)} plates of {w:.3f} um, "
                              "an odd count that no mirrored pair can hold")
    need = {key: len(caps) for key, caps in remaining.items()}

    # whole pairs, the stack with most left to place first
    grid = [[None] * columns for _ in range(rows)]
    for a, b in pairs:
        open_keys = [key for key in remaining if remaining[key]]
        if not open_keys:
            break
        key = max(open_keys, key=lambda k: (len(remaining[k]) / need[k], k))
        grid[a[0]][a[1]] = remaining[key].pop()
        grid[b[0]][b[1]] = remaining[key].pop()
    for r in range(rows):
        for c in range(columns):
            if grid[r][c] is None:
                grid[r][c] = dummy
    # dummy ring
    ring = [[dummy] * (columns + 2)]
    return ring + [[dummy] + line + [dummy] for line in grid] + ring


# ---------------------------------------------------------------- channels and trunks

def channel_nets(row, side):
    nets = []
    for terminal in row.terminals:
        if terminal.side == side and terminal.net not in nets:
            nets.append(terminal.net)
    return nets


def track_widths(nets):
    return [POWER_WIDTH if net in POWER else TRACK_WIDTH for net in nets]


def channel_height(nets):
    return sum(track_widths(nets)) + TRACK_SPACE * max(0, len(nets) - 1) + 2 * CHANNEL_MARGIN


def channel_order(row, side, shielded=()):
    """Nets of a channel from the far track to the near one, with shield slots.

    Shielded nets take the far tracks with a vss shield on each side, so
    that no strap of another net crosses them.
    """
    nets = channel_nets(row, side)
    guarded = [net for net in nets if net in shielded]
    if not guarded:
        return nets
    order = [SHIELD]
    for net in guarded:
        order += [net, SHIELD]
    return order + [net for net in nets if net not in shielded]


def stack(rows, shielded=()):
    """Row positions and channel tracks, from the bottom up."""
    channels = []
    y = 0.0
    for row in rows:
        for side in ("down", "up"):
            order = channel_order(row, side, shielded)
            widths = track_widths(order)
            height = channel_height(order)
            channel = {"row": row, "side": side, "tracks": {}, "shields": []}

            def place(net, cursor, width):
                if net == SHIELD:
                    channel["shields"].append((cursor + width / 2, width))
                else:
                    channel["tracks"][net] = (cursor + width / 2, width)

            if side == "down":
                height = max(height, row.floor)
                cursor = y + CHANNEL_MARGIN
                for net, width in zip(order, widths):
                    place(net, cursor, width)
                    cursor += width + TRACK_SPACE
                y += height if order else 0.0
                row.y = y - row.bottom
                y = row.y + row.top
            else:
                cursor = y + CHANNEL_MARGIN
                for net, width in zip(reversed(order), reversed(widths)):
                    place(net, cursor, width)
                    cursor += width + TRACK_SPACE
                y += height if order else 0.0
            channels.append(channel)
    return channels


def draw(layout, top, kit, rows, ports, shielded=()):
    channels = stack(rows, shielded)
    cell = layout.cell(top)

    def box(layer, x0, y0, x1, y1):
        cell.shapes(kit.index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    for row in rows:
        for layer, shape in row.shapes:
            cell.shapes(kit.index[layer]).insert(shape.moved(pya.DVector(0, row.y)))
        for index, x, y in row.instances:
            cell.insert(pya.DCellInstArray(index, pya.DTrans(x, y + row.y)))

    # which channels each net reaches
    reach = {}
    for number, channel in enumerate(channels):
        for net in channel["tracks"]:
            reach.setdefault(net, []).append(number)
    vertical = [net for net in sorted(reach) if len(reach[net]) > 1 or net in ports]
    missing = [port for port in ports if port not in reach]
    if missing:
        raise LayoutError(f"ports with no device: {missing}")

    # Nets of the capacitor rows take trunks in the field left of every row,
    # because the array leaves no room between its units. Every other net
    # rises beside its own terminals, which keeps local nets short.
    in_array = {net for number, channel in enumerate(channels) if channel["row"].kind == "cmim"
                for net in channel["tracks"]}
    # A run of shielded trunks has a vss shield trunk on each side of each.
    trunks, shield_x, x, previous = {}, [], -3.0, False
    for net in vertical:
        if net in in_array:
            guarded = net in shielded
            if guarded and not previous:
                shield_x.append(x - TRUNK_WIDTH / 2)
                x -= TRUNK_WIDTH + TRUNK_SPACE
            width = POWER_TRUNK if net in POWER else TRUNK_WIDTH
            trunks[net] = (x - width / 2, width)
            x -= width + TRUNK_SPACE
            if guarded:
                shield_x.append(x - TRUNK_WIDTH / 2)
                x -= TRUNK_WIDTH + TRUNK_SPACE
            previous = guarded
    terminal_x = {}
    for row in rows:
        for terminal in row.terminals:
            terminal_x.setdefault(terminal.net, []).append(terminal.x)
    placed = []
    for net in sorted((n for n in vertical if n not in in_array), key=lambda n: (n not in POWER, n)):
        ys = [channels[number]["tracks"][net][0] for number in reach[net]]
        width = POWER_TRUNK if net in POWER else TRUNK_WIDTH
        xs = sorted(terminal_x[net])
        trunks[net] = (riser_place(placed, xs[len(xs) // 2], width, min(ys) - 0.6, max(ys) + 0.6), width)

    extents = {}
    for number, channel in enumerate(channels):
        row = channel["row"]
        strap_x = {}
        for terminal in row.terminals:
            if terminal.side != channel["side"]:
                continue
            net = terminal.net
            track_y, width = channel["tracks"][net]
            ty = terminal.y + row.y
            half = STRAP_WIDTH / 2 if terminal.layer == "Metal2" else 0.15
            end = track_y - 0.15 if channel["side"] == "down" else track_y + 0.15
            box(terminal.layer, terminal.x - half, ty, terminal.x + half, end)
            cut = "Via2" if terminal.layer == "Metal2" else "Via3"
            box(cut, terminal.x - VIA_SIZE / 2, track_y - VIA_SIZE / 2, terminal.x + VIA_SIZE / 2, track_y + VIA_SIZE / 2)
            strap_x.setdefault(net, []).append(terminal.x)
        for net, (track_y, width) in channel["tracks"].items():
            xs = strap_x[net]
            left, right = min(xs) - 0.2, max(xs) + 0.2
            if net in trunks:
                trunk_x, trunk_w = trunks[net]
                left = min(left, trunk_x - trunk_w / 2)
                right = max(right, trunk_x + trunk_w / 2)
                for vx in via_positions(trunk_x, trunk_w):
                    for vy in via_positions(track_y, width):
                        box("Via3", vx - VIA_SIZE / 2, vy - VIA_SIZE / 2, vx + VIA_SIZE / 2, vy + VIA_SIZE / 2)
            if right - left < 0.8:
                middle = snap((left + right) / 2)
                left, right = middle - 0.4, middle + 0.4
            box("Metal3", left, track_y - width / 2, right, track_y + width / 2)
            extents[number, net] = (left, right)

    shields(box, channels, extents, shielded, shield_x, trunks, reach)

    for net, (trunk_x, width) in trunks.items():
        ys = [channels[number]["tracks"][net][0] for number in reach[net]]
        low, high = min(ys) - 0.6, max(ys) + 0.6
        box("Metal4", trunk_x - width / 2, low, trunk_x + width / 2, high)
        if net in ports:
            pin = pya.DBox(trunk_x - width / 2, high - 1.0, trunk_x + width / 2, high)
            cell.shapes(layout.layer(50, 2)).insert(pin)
            cell.shapes(layout.layer(50, 25)).insert(pya.DText(net, pya.DTrans(pin.center().x, pin.center().y)))
    return channels, trunks


def shields(box, channels, extents, shielded, shield_x, trunks, reach):
    """vss shield tracks beside the shielded tracks, and their trunks.

    Each shield track runs under every shield trunk and the vss trunk, with
    a cut at each, so that no shield floats.
    """
    ys = [y for channel in channels for y, _ in channel["shields"]]
    if not ys:
        return
    if not shield_x or "vss" not in trunks:
        raise LayoutError("shield tracks with no shield trunk or vss trunk to hold them")
    low, high = min(ys) - 0.6, max(ys) + 0.6
    for x in shield_x:
        box("Metal4", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
    vss_x, vss_width = trunks["vss"]
    vss_ys = [channels[number]["tracks"]["vss"][0] for number in reach["vss"]]
    for number, channel in enumerate(channels):
        if not channel["shields"]:
            continue
        spans = [extents[number, net] for net in channel["tracks"] if net in shielded]
        left = min([span[0] for span in spans] + [min(shield_x) - TRUNK_WIDTH / 2])
        right = max(span[1] for span in spans)
        for y, width in channel["shields"]:
            if not (left < vss_x < right and min(vss_ys) - 0.6 < y < max(vss_ys) + 0.6):
                raise LayoutError(f"a shield track at y {y:.2f} um does not reach the vss trunk")
            box("Metal3", left, y - width / 2, right, y + width / 2)
            for x, cut_width in [(x, TRUNK_WIDTH) for x in shield_x] + [(vss_x, vss_width)]:
                for vx in via_positions(x, cut_width):
                    box("Via3", vx - VIA_SIZE / 2, y - VIA_SIZE / 2, vx + VIA_SIZE / 2, y + VIA_SIZE / 2)


def riser_place(placed, preferred, width, low, high):
    """Nearest free x for a vertical Metal4 riser over this span, in steps."""
    step = TRUNK_WIDTH + TRUNK_SPACE
    for count in range(2000):
        offset = (count + 1) // 2 * step * (1 if count % 2 else -1)
        x = snap(preferred + offset)
        if x - width / 2 < RISER_LEFT:
            continue
        clear = all(x + width / 2 + TRUNK_SPACE <= ox - ow / 2 or ox + ow / 2 + TRUNK_SPACE <= x - width / 2
                    or high + TRUNK_SPACE <= olow or ohigh + TRUNK_SPACE <= low
                    for ox, ow, olow, ohigh in placed)
        if clear:
            placed.append((x, width, low, high))
            return x
    raise LayoutError("no room for a riser")


def via_positions(centre, width):
    """Centres of a row of cuts across a wire of this width."""
    count = max(1, int((width - 0.2) / 0.5) + 1) if width > 0.9 else 1
    first = centre - (count - 1) * 0.25
    return [first + index * 0.5 for index in range(count)]


# ---------------------------------------------------------------- capacitor array

def array_groups(devices):
    """Capacitors of the array families by (family, side), and the others."""
    groups, loose = {}, []
    for device in devices:
        if device.kind != "cmim":
            continue
        name, side = family(device)
        if name:
            groups.setdefault((name, side), []).append(device)
        else:
            loose.append(device)
    return groups, loose


def array_rows(kit, groups):
    """Rows of the common-centroid array, at one pitch.

    The channel below each row holds a track for every net of that row, and
    rows differ in their nets. Every channel but the lowest is padded to the
    tallest, because an uneven pitch moves mirrored rows off the centre.
    """
    sizes = sorted({(snap(d.w), snap(d.l)) for caps in groups.values() for d in caps})
    w = max(size[0] for size in sizes)
    l = max(size[1] for size in sizes)
    pitch = w + CAP_GAP
    count = sum(len(caps) for caps in groups.values())
    columns = max(2, min(16, round(math.sqrt(count * 1.5))))
    dummy = netlist.Device("dummy", "cmim", ["vss", "vss"], w, l)
    rows = [cap_row(kit, [(snap(d.w), snap(d.l), d.nets[0], d.nets[1]) for d in line], pitch, l)
            for line in centroid_array(groups, dummy, columns)]
    floor = max(channel_height(channel_nets(row, "down")) for row in rows)
    for row in rows[1:]:
        row.floor = floor
    return rows


# ---------------------------------------------------------------- the cell

def build(cell_name, sources, out):
    subckts = netlist.parse([ROOT / source for source in sources])
    devices, ports, ideal = netlist.flatten(subckts, cell_name)

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name).cell_index()
    kit = Kit(layout)
    rows = []

    # capacitors of the families in one common-centroid array, the rest in rows
    groups, loose = array_groups(devices)
    if groups:
        rows += array_rows(kit, groups)
    bank = [device for device in loose if device.block == "trim_bank"]
    apart = [device for device in loose if device.name in OWN_ROW]
    loose = [device for device in loose if device.block != "trim_bank" and device.name not in OWN_ROW]

    # The trim bank takes one row a side next to the array, its units in bit
    # order. An off bit's bottom plate floats, so any coupling to another
    # bit's bottom plate puts its units in series with that bit. Those nets
    # are shielded in vss.
    for side in sorted({device.name.split("/")[0] for device in bank}):
        rows.append(cap_row_loose(kit, sorted((d for d in bank if d.name.split("/")[0] == side),
                                              key=lambda d: d.name)))
    shielded = {device.nets[1] for device in bank}

    # the OTA's capacitors between the bank and the transistor rows
    if loose:
        loose.sort(key=lambda d: (-d.w, d.name))
        line, length = [], 0.0
        for device in loose:
            width = snap(device.w) + CAP_GAP
            if line and length + width > ROW_LENGTH:
                rows.append(cap_row_loose(kit, line))
                line, length = [], 0.0
            line.append(device)
            length += width
        rows.append(cap_row_loose(kit, line))
    if apart:
        start = length if loose else 0.0
        rows.append(cap_row_loose(kit, sorted(apart, key=lambda d: d.name), start))

    # transistor rows of each block by kind and bulk, the switches next to
    # the capacitors and the amplifier last
    mos = [device for device in devices if device.kind in ("nmos", "pmos", "nmosHV", "pmosHV")]
    order = {"nmosHV": 0, "pmosHV": 1, "nmos": 2, "pmos": 3}
    first = {}
    for device in mos:
        first.setdefault(device.block, len(first))
    blocks = sorted(first, key=lambda b: (BLOCK_ORDER.get(b, 1), first[b]))
    classes = sorted({(device.block, device.kind, device.nets[3]) for device in mos},
                     key=lambda c: (blocks.index(c[0]), order[c[1]], c[2] not in POWER, c[2]))
    for block, kind, bulk in classes:
        units = mos_units([device for device in mos if (device.block, device.kind, device.nets[3]) == (block, kind, bulk)])
        line, length = [], 0.0
        for unit in units:
            width = snap(unit.device.l) * unit.ng + 0.9 * (unit.ng + 1) + DEVICE_GAP
            if line and length + width > ROW_LENGTH:
                rows.append(mos_row(kit, kind, bulk, line))
                line, length = [], 0.0
            line.append(unit)
            length += width
        if line:
            rows.append(mos_row(kit, kind, bulk, line))

    resistors = [device for device in devices if device.kind.startswith("r")]
    if resistors:
        rows.append(resistor_row(kit, resistors))

    channels, trunks = draw(layout, top, kit, rows, ports, shielded)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    schematic = out.with_name(f"{cell_name}_lvs.spice")
    schematic.write_text(netlist.drawn_schematic([ROOT / source for source in sources],
                                                 f"{schematic.name}  {cell_name} as drawn, estimates left out"))
    frame = layout.cell(top).dbbox()
    print(f"{cell_name}: {len(devices)} devices, {sum(len(r.instances) for r in rows)} PCell instances, "
          f"{len(rows)} rows, {len(trunks)} trunks, {frame.width():.1f} x {frame.height():.1f} um")
    if ideal:
        print(f"{cell_name}: {len(ideal)} estimate capacitors of the schematic left to extraction")
    return layout


def cap_row_loose(kit, devices, x=0.0):
    row = Row("cmim")
    tallest = 0.0
    for device in devices:
        w, l = snap(device.w), snap(device.l)
        cap_cell(row, kit, x, w, l, device.nets[0], device.nets[1])
        tallest = max(tallest, l)
        x += w + CAP_GAP
    row.bottom, row.top = -5.2, tallest + 1.0
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="den_cell")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    out = Path(args.out or ROOT / "build" / "layout" / f"{args.cell}.gds")
    try:
        build(args.cell, SOURCES, out)
    except (netlist.NetlistError, LayoutError) as error:
        print(f"den_cell.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
