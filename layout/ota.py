# Run from the project root: klayout -zz -r layout/ota.py (KLAYOUT_PATH must reach the kit's PCells).
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
import netlist  # noqa: E402
from draw import OUTPUT, PAD, VIA, Drawing, LayoutError, snap  # noqa: E402

# TRACKS AND ROWS
TRACK = 0.30            # Metal2 tracks and Metal3 columns
PITCH = 0.60            # track pitch, a 0.4 um via pad beside a 0.3 um track
DROP = 0.80             # active edge to the first source/drain track
GATE_TRACK = 1.00       # active edge to the first gate track
HEAD = 0.58             # gate head above the active area
CONTACT = 0.38          # gate contact above the active area
STRIP_GAP = 0.80        # between two strips of one row
GROUP_GAP = 4.00        # between two rings of one row
RING = 0.50             # tie ring diffusion
RING_METAL = 0.30       # tie ring Metal1, kept narrow so that the Metal1 wide-space rule stays out of it
RING_MARGIN = 0.50      # devices and tracks to the inner edge of a ring
RAIL = 2.00             # VDD and VSS rails and straps
DUMMY = "dummy"

LAYER_OF_VIA = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}


class Pool:
    """The leaf devices of one subcircuit; each is drawn exactly once."""

    def __init__(self, files, top):
        self.devices = netlist.flatten(netlist.read_subcircuits(files), top)
        self.free = {}
        for device in self.devices:
            self.free.setdefault(device.name.split("[")[0], []).append(device)
        self.drawn = set()
        self.parts = {}

    def take(self, base):
        """A device by its instance name, or one of n equal fingers of it as NAME:n."""
        if ":" in base:
            name, parts = base.split(":")
            self.parts.setdefault(name, [None, int(parts)])
            entry = self.parts[name]
            if entry[0] is None:
                entry[0] = self.take(name)
            if entry[1] == 0:
                raise LayoutError(f"{name}: more than {parts} fingers drawn")
            entry[1] -= 1
            return entry[0]
        if base not in self.free:
            raise LayoutError(f"{base}: no such device in the netlist")
        if not self.free[base]:
            raise LayoutError(f"{base}: drawn more often than the netlist holds it")
        device = self.free[base].pop(0)
        self.drawn.add(device.name)
        return device

    def check(self):
        undrawn = [device.name for device in self.devices if device.name not in self.drawn]
        undrawn += [f"{name} (a finger)" for name, (_, left) in self.parts.items() if left]
        if undrawn:
            raise LayoutError(f"devices left undrawn: {' '.join(undrawn)}")


class Cell:
    """A drawn cell that keeps the net of every wire it draws, to find shorts and spaces before DRC."""

    def __init__(self, drawing, name):
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        self.name = name
        self.nets = {}
        self.rows = []

    def metal(self, layer, net, x0, y0, x1, y1):
        self.drawing.box(self.cell, layer, x0, y0, x1, y1)
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.nets.setdefault((layer, net), pya.Region()).insert(box.to_itype(0.001))

    def via(self, net, x, y, bottom, top, width=PAD, height=PAD, track=None, column=None):
        """A via stack; on a track's level the pad is only as tall as the track, on a column's as narrow."""
        levels = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        first, last = levels.index(bottom), levels.index(top)
        for level in levels[first:last + 1]:
            tall = TRACK if level == track else height
            wide = TRACK if level == column else width
            self.metal(level, net, x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)
        for level in levels[first:last]:
            self.drawing.square(self.cell, LAYER_OF_VIA[level], x, y, VIA)

    def pin(self, layer, net, x0, y0, x1, y1):
        self.drawing.pin(self.cell, layer, net, x0, y0, x1, y1)
        self.metal(layer, net, x0, y0, x1, y1)

    def check(self):
        """Shapes of two nets on one metal closer than the space; a short shows as a touch."""
        found = []
        layers = sorted({layer for layer, _ in self.nets})
        for layer in layers:
            space = 0.18 if layer == "Metal1" else 0.21
            nets = sorted(net for other, net in self.nets if other == layer)
            for index, first in enumerate(nets):
                grown = self.nets[(layer, first)].sized(int(round(space * 1000)) - 1)
                for second in nets[index + 1:]:
                    clash = grown & self.nets[(layer, second)]
                    if not clash.is_empty():
                        box = clash.bbox()
                        found.append(f"{layer} {first}/{second} near ({box.left / 1000:.2f}, {box.bottom / 1000:.2f}) to ({box.right / 1000:.2f}, {box.top / 1000:.2f})")
        if found:
            raise LayoutError(f"{self.name}: nets too close:\n  " + "\n  ".join(found))


class Strip:
    """One kit MOS PCell with ng fingers, whose gates and diffusion strips are wired net by net."""

    def __init__(self, pool, kind, bases, rail, size=None):
        self.kind = kind
        self.rail = rail
        self.bases = bases
        model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
        self.devices = []
        self.parts = []
        for base in bases:
            if base == DUMMY:
                self.devices.append(None)
                self.parts.append(1)
                continue
            device = pool.take(base)
            parts = int(base.split(":")[1]) if ":" in base else 1
            if device.model != model:
                raise LayoutError(f"{device.name} is {device.model}, drawn as {kind}")
            if device.nets[3] != rail:
                raise LayoutError(f"{device.name}: bulk on {device.nets[3]}, not {rail}")
            self.devices.append(device)
            self.parts.append(parts)
        sizes = {(snap(device.um("w") / parts), device.um("l"))
                 for device, parts in zip(self.devices, self.parts) if device is not None}
        if size is not None:
            sizes.add(size)
        if len(sizes) != 1:
            raise LayoutError(f"strip {bases}: fingers of unequal size {sorted(sizes)}")
        self.width, self.length = sizes.pop()
        self.gates = [rail if device is None else device.nets[1] for device in self.devices]
        self.diffusion = self.chain()

    def chain(self):
        """Nets of the diffusion strips, each finger turned so that it shares its strip with the one before."""
        ends = [(self.rail, self.rail) if device is None else (device.nets[0], device.nets[2])
                for device in self.devices]
        for first in (ends[0], ends[0][::-1]):
            nets = [first[0], first[1]]
            for drain, source in ends[1:]:
                if nets[-1] == drain:
                    nets.append(source)
                elif nets[-1] == source:
                    nets.append(drain)
                else:
                    break
            else:
                return nets
        raise LayoutError(f"strip {self.bases}: neighbouring fingers share no net")

    def draw(self, cell, x, y):
        """Places the PCell with its active area's lower-left corner at (x, y); returns the taps."""
        count = len(self.devices)
        params = {"w": f"{snap(self.width * count):g}u", "l": f"{self.length:g}u", "ng": count}
        child = cell.drawing.pcell(cell.cell, self.kind, params, x, y)
        metal = sorted({(box.left + box.right) / 2 for box in shapes(child, cell.drawing.layers["Metal1"])})
        poly = sorted({(box.left, box.right) for box in shapes(child, cell.drawing.layers["GatPoly"])})
        if len(metal) != count + 1 or len(poly) != count:
            raise LayoutError(f"strip {self.bases}: the PCell has {len(metal)} contact strips and {len(poly)} gates")
        self.x0, self.x1 = x, x + child.dbbox_per_layer(cell.drawing.layers["Activ"]).right
        self.y0, self.y1 = y, y + self.width
        taps = []
        for offset, net in zip(metal, self.diffusion):
            cell.metal("Metal1", net, x + offset - 0.08, y, x + offset + 0.08, y + self.width)
            taps.append(("sd", net, x + offset))
        for index, ((left, right), net) in enumerate(zip(poly, self.gates)):
            centre = x + (left + right) / 2
            half = max(right - left, 0.40) / 2
            cell.drawing.box(cell.cell, "GatPoly", x + left, y + self.width, x + right, y + self.width + 0.18)
            cell.drawing.box(cell.cell, "GatPoly", centre - half, y + self.width + 0.18, centre + half,
                             y + self.width + HEAD)
            cell.drawing.square(cell.cell, "Cont", centre, y + self.width + CONTACT, 0.16)
            if self.devices[index] is None:
                # a dummy's gate is tied to its own source strip in Metal1
                strip = x + metal[index]
                top = y + self.width
                cell.metal("Metal1", net, strip - 0.08, top - 0.1, strip + 0.08, top + CONTACT)
                cell.metal("Metal1", net, strip - 0.08, top + CONTACT - 0.2, centre + 0.2, top + CONTACT + 0.2)
                continue
            taps.append(("gate", net, centre))
        return taps

    def span(self):
        count = len(self.devices)
        return count * (self.length + 0.38) + 0.30


def shapes(child, layer):
    return [shape.dbbox() for shape in child.shapes(layer).each() if not shape.is_text()]


class Row:
    """Strips side by side on one baseline, with their source/drain tracks below and gate tracks above."""

    def __init__(self, name, groups, below, above, centres=None):
        self.name = name
        self.groups = groups        # [[Strip, ...], ...], one ring each
        self.below = below          # source/drain nets, nearest the devices first
        self.above = above          # gate nets, nearest the devices first
        self.centres = centres      # x of each group's centre, or packed about the row's centre
        self.ends = {}

    def span(self):
        total = 0.0
        for index, group in enumerate(self.groups):
            total += sum(strip.span() for strip in group) + STRIP_GAP * (len(group) - 1)
            if index:
                total += GROUP_GAP + 2 * (RING + RING_MARGIN)
        return total

    def height_below(self):
        return DROP + PITCH * (len(self.below) - 1) + TRACK / 2

    def height_above(self):
        tallest = max(strip.width for group in self.groups for strip in group)
        return tallest + GATE_TRACK + PITCH * (len(self.above) - 1) + TRACK / 2

    def track_y(self, net, side=None):
        """Tracks are listed nearest the devices first; nets grouped in a tuple share one track height."""
        below = [index for index, slot in enumerate(self.below) if net == slot or net in tuple(slot)]
        above = [index for index, slot in enumerate(self.above) if net == slot or net in tuple(slot)]
        if below and side != "above":
            return self.y - DROP - PITCH * below[0]
        if above and side != "below":
            tallest = max(strip.width for group in self.groups for strip in group)
            return self.y + tallest + GATE_TRACK + PITCH * above[0]
        return None

    def draw(self, cell, centre, y):
        self.y = y
        x = centre - self.span() / 2
        self.taps = []
        self.extents = []
        for index, group in enumerate(self.groups):
            if index:
                x += GROUP_GAP + 2 * (RING + RING_MARGIN)
            if self.centres is not None:
                x = self.centres[index] - (sum(strip.span() for strip in group) + STRIP_GAP * (len(group) - 1)) / 2
            start = x
            for strip in group:
                self.taps += strip.draw(cell, x, y)
                x += strip.span() + STRIP_GAP
            x -= STRIP_GAP
            self.extents.append((start, x))
        self.bottom = y - self.height_below()
        self.top = y + self.height_above()

        # taps down to the tracks
        for kind, net, tx in self.taps:
            ty = self.track_y(net, "below" if kind == "sd" else "above")
            if ty is None:
                raise LayoutError(f"row {self.name}: no {kind} track for {net}")
            if kind == "sd":
                # narrow pads, so that the two strips of a minimum-length finger can land on one track
                cell.metal("Metal1", net, tx - 0.08, ty, tx + 0.08, y + 0.1)
                cell.metal("Metal1", net, tx - 0.13, ty - 0.2, tx + 0.13, ty + 0.2)
                cell.drawing.square(cell.cell, "Via1", tx, ty, VIA)
                cell.metal("Metal2", net, tx - 0.2, ty - TRACK / 2, tx + 0.2, ty + TRACK / 2)
                continue
            strip_top = next(strip.y1 for group in self.groups for strip in group
                             if strip.x0 <= tx <= strip.x1)
            cell.metal("Metal1", net, tx - 0.2, strip_top + CONTACT - 0.2, tx + 0.2, strip_top + CONTACT + 0.2)
            cell.metal("Metal1", net, tx - 0.1, strip_top + CONTACT, tx + 0.1, ty)
            cell.via(net, tx, ty, "Metal1", "Metal2", track="Metal2")
        cell.rows.append(self)

    def reach(self, net, x, y):
        """Extends the net's track at y to x."""
        self.ends.setdefault(net, []).append((x, y))

    def draw_tracks(self, cell):
        for side, slots in (("below", self.below), ("above", self.above)):
            nets = [net for slot in slots for net in ((slot,) if isinstance(slot, str) else slot)]
            for net in nets:
                ty = self.track_y(net, side)
                kind = "sd" if side == "below" else "gate"
                xs = [tx for other_kind, other, tx in self.taps if other == net and other_kind == kind]
                ends = [x for x, y in self.ends.get(net, []) if abs(y - ty) < 1e-6]
                if not xs and not ends:
                    raise LayoutError(f"row {self.name}: track {net} has no tap")
                low = min([x - 0.2 for x in xs] + ends)
                high = max([x + 0.2 for x in xs] + ends)
                cell.metal("Metal2", net, low, ty - TRACK / 2, high, ty + TRACK / 2)


def with_dummies(pool, kind, bases_list, rail):
    """Strips of a group with a one-finger dummy at each end, of the size of its neighbour."""
    strips = [Strip(pool, kind, bases, rail) for bases in bases_list]
    first = Strip(pool, kind, [DUMMY], rail, (strips[0].width, strips[0].length))
    last = Strip(pool, kind, [DUMMY], rail, (strips[-1].width, strips[-1].length))
    return [first] + strips + [last]


# RINGS
def ring(cell, rows, group, well, rail):
    """Tie ring around one group of strips over one or more rows, tied to the rail tracks where they cross it."""
    x0 = min(row.extents[group][0] for row in rows) - RING_MARGIN
    x1 = max(row.extents[group][1] for row in rows) + RING_MARGIN
    y0 = min(row.bottom for row in rows) - RING_MARGIN
    y1 = max(row.top for row in rows) + RING_MARGIN
    drawing = cell.drawing
    half = RING_METAL / 2
    for y in (y0 - RING / 2, y1 + RING / 2):
        drawing.box(cell.cell, "Activ", x0 - RING, y - RING / 2, x1 + RING, y + RING / 2)
        cell.metal("Metal1", rail, x0 - RING, y - half, x1 + RING, y + half)
        count = int((x1 - x0) / 0.5)
        for index in range(count + 1):
            drawing.square(cell.cell, "Cont", snap(x0 + index * (x1 - x0) / count), snap(y), 0.16)
    for x in (x0 - RING / 2, x1 + RING / 2):
        drawing.box(cell.cell, "Activ", x - RING / 2, y0, x + RING / 2, y1)
        cell.metal("Metal1", rail, x - half, y0 - RING, x + half, y1 + RING)
        count = int((y1 - y0 - 1.0) / 0.5)
        for index in range(count + 1):
            drawing.square(cell.cell, "Cont", snap(x), snap(y0 + 0.5 + index * (y1 - y0 - 1.0) / count), 0.16)
    if well:
        drawing.box(cell.cell, "NWell", x0 - RING - 0.5, y0 - RING - 0.5, x1 + RING + 0.5, y1 + RING + 0.5)
    else:
        drawing.box(cell.cell, "pSD", x0 - RING - 0.1, y0 - RING - 0.1, x1 + RING + 0.1, y0 + 0.1)
        drawing.box(cell.cell, "pSD", x0 - RING - 0.1, y1 - 0.1, x1 + RING + 0.1, y1 + RING + 0.1)
        drawing.box(cell.cell, "pSD", x0 - RING - 0.1, y0 - 0.1, x0 + 0.1, y1 + 0.1)
        drawing.box(cell.cell, "pSD", x1 - 0.1, y0 - 0.1, x1 + RING + 0.1, y1 + 0.1)
    for row in rows:
        for x in (x0 - RING / 2, x1 + RING / 2):
            for side in ("below", "above"):
                ty = row.track_y(rail, side)
                if ty is not None:
                    row.reach(rail, x, ty)
                    cell.via(rail, x, ty, "Metal1", "Metal2", track="Metal2")
    return (x0 - RING, y0 - RING, x1 + RING, y1 + RING)


def tie(cell, box, net, rail_y, count=4):
    """Metal1 straps from a ring's edge nearest a rail straight onto it."""
    x0, y0, x1, y1 = box
    edge = y0 + RING / 2 if rail_y < y0 else y1 - RING / 2
    for index in range(count):
        x = snap(x0 + RING + (index + 0.5) * (x1 - x0 - 2 * RING) / count)
        cell.metal("Metal1", net, x - 0.2, min(edge, rail_y), x + 0.2, max(edge, rail_y))
        cell.via(net, x, rail_y, "Metal1", "Metal2")


# COLUMNS, RAILS AND PINS
def column(cell, net, x, y0, y1, width=TRACK, rows=None):
    """A Metal3 column from y0 to y1, joined to every track of its net that it crosses (of the rows given)."""
    cell.metal("Metal3", net, x - width / 2, y0, x + width / 2, y1)
    for row in cell.rows if rows is None else rows:
        for side in ("below", "above"):
            ty = row.track_y(net, side)
            if ty is not None and y0 - 1e-6 <= ty <= y1 + 1e-6:
                row.reach(net, x, ty)
                cell.via(net, x, ty, "Metal2", "Metal3", width=max(PAD, width), track="Metal2",
                         column="Metal3" if width == TRACK else None)


def rails(cell, width, height, vss_top, vdd_bottom, strapped):
    """VSS along the bottom and VDD along the top on Metal2, with Metal3 straps at both sides, which reach
    the rail tracks of the rows given for each side."""
    for net, y0, y1 in (("VSS", 0.0, RAIL), ("VDD", height - RAIL, height)):
        cell.metal("Metal2", net, 0.0, y0, width, y1)
        for x0, x1 in ((0.0, 1.0), (width - 1.0, width)):
            cell.pin("Metal2", net, x0, y0, x1, y1)
    for x in (RAIL / 2 + 0.2, width - RAIL / 2 - 0.2):
        near = strapped[0] if x < width / 2 else strapped[1]
        column(cell, "VSS", x, 0.0, vss_top, RAIL, near)
        column(cell, "VDD", x, vdd_bottom, height, RAIL, near)
        for net, y in (("VSS", RAIL / 2), ("VDD", height - RAIL / 2)):
            for dx in (-0.5, 0.5):
                for dy in (-0.5, 0.5):
                    cell.via(net, x + dx, y + dy, "Metal2", "Metal3")


# PASSIVES
def capacitor(cell, device, x, y, top_tab, bottom_tab):
    """A cmim PCell with its lower-left MIM corner at (x, y); both plates leave its lower edge to Metal3 pads."""
    size = device.um("w")
    if abs(device.um("l") - size) > 1e-6:
        raise LayoutError(f"{device.name}: not square")
    cell.drawing.pcell(cell.cell, "cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
    top_net, bottom_net = device.nets[0], device.nets[1]
    for tab in (top_tab, bottom_tab):
        if not x + 1.0 <= tab <= x + size - 1.0:
            raise LayoutError(f"{device.name}: tab at {tab} off the plate")
    if abs(top_tab - bottom_tab) < 3.0:
        raise LayoutError(f"{device.name}: plate tabs too close")

    # top plate: TopMetal1 tab down to a Metal5 island clear of the bottom plate
    cell.drawing.box(cell.cell, "TopMetal1", top_tab - 0.82, y - 2.4, top_tab + 0.82, y + 0.6)
    cell.metal("Metal5", top_net, top_tab - 0.5, y - 3.3, top_tab + 0.5, y - 1.2)
    cell.drawing.square(cell.cell, "TopVia1", top_tab, y - 1.75, 0.42)
    cell.via(top_net, top_tab, y - 2.8, "Metal3", "Metal5")

    # bottom plate: a Metal5 tab
    cell.metal("Metal5", bottom_net, bottom_tab - 0.5, y - 3.3, bottom_tab + 0.5, y)
    cell.via(bottom_net, bottom_tab, y - 2.8, "Metal3", "Metal5")
    return {top_net: (top_tab, y - 2.8), bottom_net: (bottom_tab, y - 2.8)}


def resistor(cell, device, x, y, order, mirror=False):
    """One rppd PCell, folded by its own bends, so that the extraction keeps one device; pins to Metal3 pads.

    order names the nets of the PCell's pins from left to right in its own frame, and bottom to top at one x.
    A mirrored PCell is flipped about the vertical line at x, so that it is the mirror image of one placed
    at the cell's width less x."""
    if sorted(order) != sorted(device.nets[:2]):
        raise LayoutError(f"{device.name}: pins {order} for nets {device.nets[:2]}")
    width, length = device.um("w"), device.um("l")
    bends = int(round(device.params.get("b", 0)))
    params = {"w": f"{width:g}u", "l": f"{length:g}u", "b": bends}
    scratch = cell.drawing.layout.create_cell(f"{cell.name}_scratch")
    child = cell.drawing.pcell(scratch, "rppd", params, 0.0, 0.0)
    pins = sorted((shape.dbbox() for shape in child.shapes(cell.drawing.layout.layer(8, 2)).each()),
                  key=lambda box: (round(box.center().x, 1), box.center().y))
    scratch.delete()
    if len(pins) != 2:
        raise LayoutError(f"{device.name}: the rppd PCell has {len(pins)} Metal1 pins")
    transform = pya.DTrans(2 if mirror else 0, mirror, x, y)
    cell.drawing.pcell(cell.cell, "rppd", params, x, y, 2 if mirror else 0, mirror)
    ends = {}
    for net, pin in zip(order, pins):
        centre = transform * pin.center()
        cell.via(net, centre.x, centre.y, "Metal1", "Metal3", width=0.46, height=0.46)
        ends[net] = (centre.x, centre.y)
    return ends, transform * child.dbbox()


def stack_rows(rows, y, row_gap=0.6):
    """Baselines of rows that share one ring, from y up; returns the y above the last."""
    for index, row in enumerate(rows):
        if index:
            y += rows[index - 1].height_above() + row_gap
        y += row.height_below()
        row.y = y
    return y + rows[-1].height_above()


# OTA CORE
# The MIM capacitors lie over the transistors, which the kit allows. The devices' wiring stays below Metal5
# there, and Metal5 carries only the capacitors' bottom plates.
PLATE_EDGE = 1.2        # cell edge to a MIM edge, 0.6 um outside its bottom plate
PLATE_GAP = 3.8         # between two MIM edges
BOTTOM_PINS = {"CMO": 0.4, "VBN": 1.2, "IB": 2.0}      # from the axis; the CMFB's CMO and VBN match them
RING_GAP = 0.8          # between two rings of one type
WELL_GAP = 2.0          # between an NWell and a ptap ring


def build_ota(drawing):
    pool = Pool(["circuit/ota.sp"], "ota_core")
    cell = Cell(drawing, "ota_core")
    plates = {name: pool.free[name][0].um("w") for name in ("xcp", "xcn", "xco")}
    if plates["xcp"] != plates["xcn"]:
        raise LayoutError("the Miller capacitors differ in size")
    width = snap(2 * (PLATE_EDGE + plates["xcp"] + PLATE_GAP) + plates["xco"])
    centre = width / 2
    margin = RING_MARGIN + RING
    side = 45.0             # centre of each half of a split group

    # ROWS
    # The input pair's two rows stand in the middle of the lower band. The tail and the second-stage sinks are
    # split into mirrored halves beside it, and their shared tracks cross the pair over its 12 um fingers,
    # where the pair has no Metal2.
    pair_low = Row("pair_low", [with_dummies(pool, "nmos", [["xm2:2", "xm1:2"]], "VSS")],
                   ["X1", "TAIL", "X2", "VSS"], ["INP", "INN"])
    pair_high = Row("pair_high", [with_dummies(pool, "nmos", [["xm1:2", "xm2:2"]], "VSS")],
                    ["X1", "TAIL", "X2", "VSS"], ["INP", "INN"])
    tails = [Row(f"tail_{index}", [with_dummies(pool, "nmos", [["xm9a", "xm9b", "xm9b", "xm9a"] * 2], "VSS"),
                                   with_dummies(pool, "nmos", [["xm9a", "xm9b", "xm9b", "xm9a"] * 2], "VSS")],
                 ["VSS", "TAILS", "TAIL"], ["IB"], [centre - side, centre + side]) for index in range(2)]
    sinks = Row("sinks", [with_dummies(pool, "nmos", [["xm7", "xm7", "xm8", "xm8", "xm7"]], "VSS"),
                          with_dummies(pool, "nmos", [["xm8", "xm7", "xm7", "xm8", "xm8"]], "VSS")],
                ["VSS", "OUTP", "OUTN"], ["CMO"], [centre - side, centre + side])
    sense = Row("sense", [with_dummies(pool, "nmos", [["xm15", "xm13", "xm14", "xm15"]], "VSS"),
                          with_dummies(pool, "nmos", [["xm10", "xm0"], ["xm11"]], "VSS")],
                ["VSS", "CMS", "IB", "REFX", "SENSED", "LOADG"], ["X1", "X2", "REFX", "IB"],
                [centre + 29.3, centre + 60.5])
    second_p = Row("second_p", [
        with_dummies(pool, "pmos", [["xm5", "xm6", "xm6", "xm5", "xm5"], ["xm12"], ["xm6", "xm6", "xm5", "xm5", "xm6"]],
                     "VDD"),
        with_dummies(pool, "pmos", [["xm16"] * 4 + ["xm18"] * 3 + ["xm17"]], "VDD"),
    ], ["VDD", "OUTP", "OUTN", "REFX", "SENSED", "LOADG"], ["X1", "X2", "REFX", "SENSED", "LOADG"],
        [centre, centre + 48])
    loads = [Row(f"load_{index}", [with_dummies(pool, "pmos", [pattern * 8], "VDD")],
                 ["X1", "VDD", "X2"], ["LOADGATE"])
             for index, pattern in enumerate((["xm3", "xm3", "xm4", "xm4"], ["xm4", "xm4", "xm3", "xm3"]))]

    # BASELINES
    bottom = RAIL + 1.0 + margin
    stack_rows([pair_low, pair_high], bottom)
    stack_rows(tails, pair_low.y + 1.8 - tails[0].height_below())
    sense.y = tails[-1].y + tails[-1].height_above() + 2 * margin + RING_GAP + sense.height_below()
    sinks.y = sense.y + sense.height_above() + 2 * margin + RING_GAP + sinks.height_below()
    band_top = max(pair_high.y + pair_high.height_above(), sense.y + sense.height_above()) + margin
    y = band_top + WELL_GAP + 0.5 + margin
    y = stack_rows([second_p], y) + 2 * margin + RING_GAP
    y = stack_rows(loads, y) + margin
    height = snap(y + 1.0 + RAIL)
    for row in [pair_low, pair_high] + tails + [sinks, sense, second_p] + loads:
        row.draw(cell, centre, row.y)

    # RINGS
    tie(cell, ring(cell, [pair_low, pair_high], 0, False, "VSS"), "VSS", RAIL / 2)
    for group in range(2):
        ring(cell, tails, group, False, "VSS")
        ring(cell, [sinks], group, False, "VSS")
        ring(cell, [sense], group, False, "VSS")
        ring(cell, [second_p], group, True, "VDD")
    tie(cell, ring(cell, loads, 0, True, "VDD"), "VDD", height - RAIL / 2, 8)

    # PASSIVES
    resistor_y = pair_low.y - 0.5     # pins between the pair's lowest track and the tail's
    left, _ = resistor(cell, pool.take("xrp"), 4.0, resistor_y, ["ZP", "OUTP"])
    right, _ = resistor(cell, pool.take("xrn"), width - 4.0, resistor_y, ["ZN", "OUTN"], mirror=True)
    bias, _ = resistor(cell, pool.take("xrvbn"), 12.0, resistor_y, ["VBN", "IB"])
    ends = {}
    plates_y = height - PLATE_EDGE - plates["xcp"]
    ends.update(capacitor(cell, pool.take("xcp"), PLATE_EDGE, plates_y, 60.0, left["ZP"][0]))
    ends.update(capacitor(cell, pool.take("xcn"), width - PLATE_EDGE - plates["xcn"], plates_y, width - 60.0,
                          right["ZN"][0]))
    ends.update(capacitor(cell, pool.take("xco"), centre - plates["xco"] / 2, height - PLATE_EDGE - plates["xco"],
                          centre - 10, centre + 10))

    # COLUMNS
    top = height
    column(cell, "LOADG", centre - 0.4, second_p.track_y("LOADG"), top)
    column(cell, "LOADGATE", centre + 0.4, loads[0].track_y("LOADGATE"), top)
    for sign, (inp, x, outp, z, end) in ((-1, ("INN", "X1", "OUTP", "ZP", left)), (1, ("INP", "X2", "OUTN", "ZN", right))):
        column(cell, "TAIL", centre + sign * 1.2, pair_low.track_y("TAIL"), pair_high.track_y("TAIL"))
        column(cell, "TAILS", centre + sign * side, tails[0].track_y("TAILS"), tails[1].track_y("TAILS"))
        column(cell, inp, centre + sign * 2.0, pair_low.track_y(inp), top)
        column(cell, x, centre + sign * 12, min(ends[x][1], pair_low.track_y(x)), loads[1].track_y(x))
        cell.metal("Metal4", x, min(ends[x][0], centre + sign * 12) - 0.2, ends[x][1] - 0.2,
                   max(ends[x][0], centre + sign * 12) + 0.2, ends[x][1] + 0.2)
        cell.via(x, centre + sign * 12, ends[x][1], "Metal3", "Metal4")
        column(cell, outp, centre + sign * 10, sinks.track_y(outp), top)
        column(cell, outp, end[outp][0], end[outp][1], sinks.track_y(outp))
        column(cell, z, end[z][0], end[z][1], ends[z][1])
    column(cell, "X1", centre + 40, sense.track_y("X1"), second_p.track_y("X1"))
    column(cell, "REFX", centre + 20, sense.track_y("REFX"), second_p.track_y("REFX", "above"))
    column(cell, "SENSED", centre + 34, sense.track_y("SENSED"), second_p.track_y("SENSED", "above"))
    column(cell, "LOADG", centre + 36, sense.track_y("LOADG"), second_p.track_y("LOADG", "above"))
    column(cell, "IB", centre + 64, tails[0].track_y("IB"), sense.track_y("IB", "above"))

    # CMO and VBN leave the bottom edge where the CMFB's pins are, and VBN and IB come from the bias resistor
    # at the left edge on Metal2 under the pair's ring
    column(cell, "CMO", centre + BOTTOM_PINS["CMO"], 0.0, sinks.track_y("CMO"))
    for net, y in (("VBN", RAIL + 0.5), ("IB", RAIL + 1.3)):
        far = bias["VBN"][0] + (1.0 if net == "IB" else 0.0)
        near = centre + BOTTOM_PINS[net]
        column(cell, net, near, 0.0, y)
        cell.metal("Metal2", net, far - 0.2, y - TRACK / 2, near + 0.2, y + TRACK / 2)
        for x in (far, near):
            cell.via(net, x, y, "Metal2", "Metal3", track="Metal2", column="Metal3")
    column(cell, "VBN", bias["VBN"][0], RAIL + 0.5, bias["VBN"][1])
    column(cell, "IB", bias["VBN"][0] + 1.0, RAIL + 1.3, bias["IB"][1], rows=tails)
    cell.metal("Metal3", "IB", bias["IB"][0] - 0.2, bias["IB"][1] - 0.15, bias["VBN"][0] + 1.15, bias["IB"][1] + 0.15)
    upper = [second_p] + loads
    rails(cell, width, height, band_top + 0.5, band_top + WELL_GAP,
          (tails + [sinks] + upper, tails + [sinks, sense] + upper))

    # ZN's plate lies over the sense and bias circuits and their wiring, which load ZN by about 11 fF more than
    # the pair and tail load ZP. A VSS Metal4 plate under the left edge of ZP's plate, on the VSS strap, makes
    # up the difference.
    cell.metal("Metal4", "VSS", 0.2, 3.5, 3.8, 50.0)
    for index in range(6):
        cell.via("VSS", RAIL / 2 + 0.2, 5.0 + 6.0 * index, "Metal3", "Metal4")

    for row in cell.rows:
        row.draw_tracks(cell)

    # PINS
    for net, x in (("LOADG", centre - 0.4), ("LOADGATE", centre + 0.4), ("INN", centre - 2.0), ("INP", centre + 2.0),
                   ("OUTP", centre - 10), ("OUTN", centre + 10)):
        cell.pin("Metal3", net, x - TRACK / 2, top - 1.0, x + TRACK / 2, top)
    for net, offset in BOTTOM_PINS.items():
        x = centre + offset
        cell.pin("Metal3", net, x - TRACK / 2, 0.0, x + TRACK / 2, 1.0)

    pool.check()
    cell.check()
    return cell, width, height


# CMFB
# One band, mirrored about the middle: the p-side capacitors, the NMOS and then the PMOS halves of the p-side
# switches, and the same for the n side. A switch is one finger without dummies, so that each minimum-length
# gate gets a contact head of its own.
CMFB_SWITCHES = ["xsa5", "xsa1", "xsa2", "xsa6", "xsb6", "xsb2", "xsb1", "xsb5"]
CMFB_MIRROR = {"xsa5": "xsa7", "xsa1": "xsa3", "xsa2": "xsa4", "xsa6": "xsa8",
               "xsb6": "xsb8", "xsb2": "xsb4", "xsb1": "xsb3", "xsb5": "xsb7"}
CMFB_CAPACITORS = {"xcsp": "xcsn", "xcap": "xcan", "xcbp": "xcbn"}      # outermost first
CMFB_TRACKS = ["VDD", ("OUTP", "OUTN"), "VSS", ("TAP", "TAN"), ("BAP", "BAN"), ("TBP", "TBN"), ("BBP", "BBN"),
               "VCM", "VBN", "CMO"]
CMFB_COLUMNS = {"P1": -2.0, "P2": -1.2, "VCM": -0.4, "CMO": 0.4, "VBN": 1.2, "P1B": 2.0, "P2B": 2.8}
CAP_GAP = 2.4


def build_cmfb(drawing):
    pool = Pool(["circuit/cmfb.sp"], "cmfb")
    cell = Cell(drawing, "cmfb")
    mirrored = [CMFB_MIRROR[name] for name in reversed(CMFB_SWITCHES)]
    groups = [
        [Strip(pool, "nmos", [f"{name}.xmn"], "VSS") for name in CMFB_SWITCHES],
        [Strip(pool, "pmos", [f"{name}.xmp"], "VDD") for name in CMFB_SWITCHES],
        [Strip(pool, "pmos", [f"{name}.xmp"], "VDD") for name in mirrored],
        [Strip(pool, "nmos", [f"{name}.xmn"], "VSS") for name in mirrored],
    ]
    switches = Row("switches", groups, CMFB_TRACKS, ["P1", "P2", "P1B", "P2B"])

    sizes = [pool.free[name][0].um("w") for name in CMFB_CAPACITORS]
    side = RAIL + 1.4 + sum(size + CAP_GAP for size in sizes)
    width = snap(switches.span() + 2 * (RING + RING_MARGIN) + 2 * side)
    centre = width / 2
    margin = RING_MARGIN + RING
    switches.y = RAIL + 0.8 + margin + switches.height_below()
    height = snap(switches.y + switches.height_above() + margin + 0.8 + RAIL)
    switches.draw(cell, centre, switches.y)
    for group, well in enumerate((False, True, True, False)):
        ring(cell, [switches], group, well, "VDD" if well else "VSS")

    # capacitors beside the switches
    plates_y = RAIL + 0.5 + 3.3
    x = RAIL + 1.4
    for (name, mirror), size in zip(CMFB_CAPACITORS.items(), sizes):
        for flip in (False, True):
            device = pool.take(mirror if flip else name)
            left = width - x - size if flip else x
            near, far = (left + size - 1.2, left + 1.2) if flip else (left + 1.2, left + size - 1.2)
            for net, (px, py) in capacitor(cell, device, left, plates_y, near, far).items():
                track = switches.track_y(net, "below")
                column(cell, net, px, min(py, track), max(py, track))
        x += size + CAP_GAP

    # COLUMNS AND PINS
    for net, offset in CMFB_COLUMNS.items():
        track = switches.track_y(net)
        if net in ("CMO", "VBN"):
            column(cell, net, centre + offset, track, height)
            cell.pin("Metal3", net, centre + offset - TRACK / 2, height - 1.0, centre + offset + TRACK / 2, height)
        else:
            column(cell, net, centre + offset, 0.0, track)
            cell.pin("Metal3", net, centre + offset - TRACK / 2, 0.0, centre + offset + TRACK / 2, 1.0)
    for net, edge in (("OUTP", 0.0), ("OUTN", width)):
        ty = switches.track_y(net, "below")
        switches.reach(net, edge, ty)
        cell.pin("Metal2", net, edge if edge == 0.0 else edge - 1.0, ty - TRACK / 2, 1.0 if edge == 0.0 else edge,
                 ty + TRACK / 2)
    rails(cell, width, height, switches.track_y("VSS") + 0.25, switches.track_y("VDD") - 0.25,
          ([switches], [switches]))
    for row in cell.rows:
        row.draw_tracks(cell)

    pool.check()
    cell.check()
    return cell, width, height


def main():
    for build, name in ((build_ota, "ota_core"), (build_cmfb, "cmfb")):
        drawing = Drawing()
        cell, width, height = build(drawing)
        print(f"{name}: {width:.2f} x {height:.2f} um")
        # The kit's PCells are written as plain cells named after the PCell, which would clash with another
        # cell's variants when an integrator reads several of our files into one layout.
        layout = drawing.layout
        static = {}
        for instance in list(cell.cell.each_inst()):
            index = instance.cell_index
            if index not in static:
                static[index] = layout.convert_cell_to_static(index)
                layout.rename_cell(static[index], f"{name}_{layout.cell(index).basic_name()}_{len(static)}")
            instance.cell_index = static[index]
        if any(layout.cell(index).is_proxy() for index in cell.cell.called_cells()):
            raise LayoutError(f"{name}: a kit cell is still a library proxy")
        drawing.write(cell.cell, os.path.join(OUTPUT, f"{name}.gds"))


try:
    main()
except (LayoutError, netlist.NetlistError) as error:
    print(f"Error: {error}", file=sys.stderr)
    sys.exit(1)
