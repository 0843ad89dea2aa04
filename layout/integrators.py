# Run from the project root: klayout -zz -r layout/integrators.py (KLAYOUT_PATH must reach the kit's PCells).
import os
import sys

import pya

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "layout"))
import netlist  # noqa: E402

OUTPUT = os.path.join(ROOT, "build", "layout")
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
PIN = {"Metal3": (30, 2), "Metal4": (50, 2)}
TEXT = {"Metal3": (30, 25), "Metal4": (50, 25)}

# RULES USED BY THE DRAWING
GRID = 0.005
VIA = 0.19
PAD = 0.40              # via landing on every metal, above the least area of Metal2 to Metal4
STUB = 0.20             # vertical stubs on Metal2 (from above) and Metal4 (from below)
TRACK = 0.30            # Metal3 tracks; kept at 0.3 um so that no wide-metal spacing applies
TRACK_PITCH = 0.80
TRUNK_PITCH = 0.80
QUIET_PITCH = 2.40      # top-plate and CMFB bank-plate tracks and trunks, to keep their coupling to neighbours low
STUB_CLEARANCE = 0.45   # least centre distance of two stubs on one layer in one channel
DEVICE_GAP = 1.20
RING = 0.50             # tie ring diffusion width
RING_METAL = 0.30       # not wider than 0.3 um, so the Metal1 wide-space rule stays out of the ring

# NET CLASSES
# The CMFB output, its reference, the bank plates that the CMFB switches between them and every node inside the
# OTA are high impedance. A switched net beside one of them kicks the output common mode, which the layout's
# asymmetry turns into a differential error. Their tracks and trunks are therefore placed between a VSS and a
# VDD shield.
HIGH_IMPEDANCE = ("IB", "cmo", "vbn", "xcmfb.BAP", "xcmfb.BAN", "xcmfb.BBP", "xcmfb.BBN")
BANK_A = ("xcmfb.BAN", "xcmfb.BAP")
BANK_B = ("xcmfb.BBP", "xcmfb.BBN")
SHIELDS = ("VSS", "VDD")
# Clock ports; the nets of the test-mode logic are added to them. In name order a clock came beside an output or
# a branch plate for the length of a trunk (up to 56 fF in int_bp), so the switching nets are routed after the
# driven analog nets, an empty track apart.
CLOCKS = ("P1", "P1B", "P1E", "P2", "P2B", "P2E", "TEST", "CMP", "CMPB")

# CAPACITOR ARRAYS
UNIT = 8.11             # 100 fF unit, w = l
UNIT_PITCH = 10.0       # Metal5 plates 0.69 um apart, TopMetal1 plates 2.44 um apart

# OTA PLACEMENT
# Device order in the two transistor rows. Pairs are interleaved ABBA so that their gradients cancel;
# sizes come from the circuit, so only a new device name needs a change here.
OTA_NMOS = ["xm0", "xm11", "xm10", "xm9a", "xm9b", "xm1", "xm2", "xm13", "xm14", "xm15", "xm7", "xm8"]
OTA_PMOS = ["xm12", "xm16", "xm17", "xm18", "xm3", "xm4", "xm5", "xm6"]
INTERLEAVED = [("xm1", "xm2"), ("xm3", "xm4"), ("xm5", "xm6"), ("xm7", "xm8"), ("xm13", "xm14")]

CELLS = {
    "int_bp": ["circuit/int_bp.sp", "circuit/ota.sp", "circuit/cmfb.sp", "circuit/tgate.sp"],
    "int_lp": ["circuit/int_lp.sp", "circuit/ota.sp", "circuit/cmfb.sp", "circuit/tgate.sp"],
}


class LayoutError(RuntimeError):
    pass


def snap(value):
    return round(value / GRID) * GRID


class Terminal:
    def __init__(self, net, x, y, side):
        self.net = net
        self.x = x
        self.y = y
        self.side = side        # "down" leaves on Metal2 to the channel below, "up" on Metal4 to the one above


class Row:
    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.terminals = []
        self.top = 0.0
        self.bottom = 0.0


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise LayoutError("the SG13_dev PCell library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}
        self.stdcells = None

    # PRIMITIVES
    def box(self, cell, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
        cell.shapes(self.layers[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, cell, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, cell, x, y, bottom, top, width=PAD, height=PAD):
        first, last = METALS.index(bottom), METALS.index(top)
        x, y = snap(x), snap(y)
        for level in range(first, last + 1):
            self.box(cell, METALS[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for level in range(first, last):
            self.square(cell, VIAS[level], x, y, VIA)

    def pcell(self, cell, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            pid = self.library.layout().pcell_id(name)
            self.variants[key] = self.layout.add_pcell_variant(self.library, pid, params)
        index = self.variants[key]
        cell.insert(pya.DCellInstArray(index, pya.DTrans(x, y)))
        return self.layout.cell(index)

    def extent(self, child, layer):
        return child.dbbox_per_layer(self.layers[layer])

    # DEVICES
    def mos(self, row, x, device):
        kind = "nmos" if device.model == "sg13_lv_nmos" else "pmos"
        width, length = device.um("w"), device.um("l")
        child = self.pcell(row.cell, kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": 1}, x, 0)
        active = self.extent(child, "Activ")
        poly = self.extent(child, "GatPoly")
        drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
        left, right = x + active.left + 0.15, x + active.right - 0.15

        # source and drain pads below the diffusion
        self.box(row.cell, "Metal1", left - 0.08, -0.95, left + 0.08, 0.0)
        self.box(row.cell, "Metal1", left - 0.55, -0.95, left + 0.08, -0.55)
        self.stack(row.cell, left - 0.35, -0.75, "Metal1", "Metal2")
        row.terminals.append(Terminal(source, left - 0.35, -0.75, "down"))
        self.box(row.cell, "Metal1", right - 0.08, -0.95, right + 0.08, 0.0)
        self.box(row.cell, "Metal1", right - 0.08, -0.95, right + 0.55, -0.55)
        self.stack(row.cell, right + 0.35, -0.75, "Metal1", "Metal2")
        row.terminals.append(Terminal(drain, right + 0.35, -0.75, "down"))

        # gate head above the diffusion
        centre = x + (poly.left + poly.right) / 2
        head = max(length, 0.5) / 2
        self.box(row.cell, "GatPoly", centre - head, width + 0.1, centre + head, width + 0.7)
        self.square(row.cell, "Cont", centre, width + 0.43, 0.16)
        self.stack(row.cell, centre, width + 0.43, "Metal1", "Metal4")
        row.terminals.append(Terminal(gate, centre, width + 0.43, "up"))
        row.top = max(row.top, width + 0.7)
        row.bottom = min(row.bottom, -0.95)
        return x + active.right + DEVICE_GAP

    def capacitor(self, row, x, y, size, top_net, bottom_net):
        child = self.pcell(row.cell, "cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
        centre = x + size / 2

        # bottom plate tab on Metal5
        self.box(row.cell, "Metal5", centre + 1.5, y - 1.6, centre + 2.1, y)
        self.stack(row.cell, centre + 1.8, y - 1.35, "Metal2", "Metal5")
        row.terminals.append(Terminal(bottom_net, centre + 1.8, y - 1.35, "down"))

        # top plate tab on TopMetal1, down to a Metal5 island clear of the plate
        plate = self.extent(child, "TopMetal1")
        tab = max(centre - 2.6, x + plate.left)
        self.box(row.cell, "TopMetal1", tab, y - 2.6, tab + 1.64, y + 0.6)
        self.box(row.cell, "Metal5", centre - 2.09, y - 2.5, centre - 1.47, y - 1.2)
        self.square(row.cell, "TopVia1", centre - 1.78, y - 1.64, 0.42)
        self.stack(row.cell, centre - 1.78, y - 2.3, "Metal2", "Metal5")
        row.terminals.append(Terminal(top_net, centre - 1.78, y - 2.3, "down"))
        row.top = max(row.top, y + size + 0.6)
        row.bottom = min(row.bottom, y - 2.6)
        return x + size + (UNIT_PITCH - UNIT)

    def resistor(self, row, x, device):
        """One rppd PCell instance, folded by the PCell's own bends, so that the extraction keeps one device."""
        width, length, bends = device.um("w"), device.um("l"), int(round(device.params.get("b", 0)))
        child = self.pcell(row.cell, "rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": bends}, x, 0)
        pins = []
        for shape in child.shapes(self.layout.layer(8, 2)).each():
            pins.append(shape.dbbox())
        if len(pins) != 2:
            raise LayoutError(f"{device.name}: the rppd PCell has {len(pins)} Metal1 pins")
        pins.sort(key=lambda pin: (pin.center().x, pin.center().y))
        for net, pin in zip(device.nets[:2], pins):
            px, py = x + pin.center().x, pin.center().y
            side = "down" if py < length / 2 else "up"
            self.stack(row.cell, px, py, "Metal1", "Metal2" if side == "down" else "Metal4")
            row.terminals.append(Terminal(net, px, py, side))
        box = child.dbbox()
        row.top = max(row.top, box.top + 0.3)
        row.bottom = min(row.bottom, box.bottom - 0.1)
        return x + box.right + 1.0

    def ring(self, row, net, well):
        """Tie ring around a transistor row, on Metal1 and diffusion; one pad takes it to its net."""
        x0, y0 = -1.4, row.bottom - 1.0
        x1, y1 = row.right + 0.6, row.top + 1.0
        half = RING_METAL / 2
        for y in (y0 - RING / 2, y1 + RING / 2):
            self.box(row.cell, "Activ", x0 - RING, y - RING / 2, x1 + RING, y + RING / 2)
            self.box(row.cell, "Metal1", x0 - RING, y - half, x1 + RING, y + half)
            count = int((x1 - x0) / 0.5)
            for index in range(count + 1):
                self.square(row.cell, "Cont", x0 + index * (x1 - x0) / count, y, 0.16)
        for x in (x0 - RING / 2, x1 + RING / 2):
            self.box(row.cell, "Activ", x - RING / 2, y0, x + RING / 2, y1)
            self.box(row.cell, "Metal1", x - half, y0 - RING, x + half, y1 + RING)
            count = int((y1 - y0 - 1.0) / 0.5)
            for index in range(count + 1):
                self.square(row.cell, "Cont", x, y0 + 0.5 + index * (y1 - y0 - 1.0) / count, 0.16)
        if well:
            self.box(row.cell, "NWell", x0 - RING - 0.5, y0 - RING - 0.5, x1 + RING + 0.5, y1 + RING + 0.5)
        else:
            self.box(row.cell, "pSD", x0 - RING - 0.1, y0 - RING - 0.1, x1 + RING + 0.1, y0 + 0.1)
            self.box(row.cell, "pSD", x0 - RING - 0.1, y1 - 0.1, x1 + RING + 0.1, y1 + RING + 0.1)
            self.box(row.cell, "pSD", x0 - RING - 0.1, y0 - 0.1, x0 + 0.1, y1 + 0.1)
            self.box(row.cell, "pSD", x1 - 0.1, y0 - 0.1, x1 + RING + 0.1, y1 + 0.1)
        tap = x0 - RING / 2
        self.stack(row.cell, tap, y0 - RING / 2, "Metal1", "Metal2")
        row.terminals.append(Terminal(net, tap, y0 - RING / 2, "down"))
        row.bottom = y0 - RING - (0.5 if well else 0.1)
        row.top = y1 + RING + (0.5 if well else 0.1)

    # STANDARD CELLS
    def standard_cell(self, row, x, device, ports):
        if self.stdcells is None:
            source = pya.Layout()
            source.read(os.path.join(STDCELLS, "gds", "sg13g2_stdcell.gds"))
            self.stdcells = (source, {})
        source, copied = self.stdcells
        if device.model not in copied:
            target = self.layout.create_cell(device.model)
            target.copy_tree(source.cell(device.model))
            labels = {}
            for shape in target.shapes(self.layout.layer(8, 25)).each():
                labels[shape.text.string] = (shape.text.x * self.layout.dbu, shape.text.y * self.layout.dbu)
            pins = [shape.dbbox() for shape in target.shapes(self.layout.layer(8, 2)).each()]
            width = target.dbbox_per_layer(self.layers["Metal1"]).width()
            copied[device.model] = (target, labels, pins, width)
        target, labels, pins, width = copied[device.model]
        row.cell.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(x, 0)))
        for port, net in zip(ports, device.nets):
            if port in ("VDD", "VSS"):
                continue
            px, py = labels[port]
            pin = next(p for p in pins if p.contains(pya.DPoint(px, py)))
            px = min(max(px, pin.left + 0.105), pin.right - 0.105)
            py = min(max(py, pin.bottom + 0.145), pin.top - 0.145)
            side = "up" if port in ("X", "Y") else "down"
            if side == "up":
                py = pin.top - 0.3
            self.square(row.cell, "Via1", x + px, py, VIA)
            self.stack(row.cell, x + px, py, "Metal2", "Metal4" if side == "up" else "Metal2", STUB, 0.75)
            if side == "up":
                self.square(row.cell, "Via2", x + px, py, VIA)
                self.square(row.cell, "Via3", x + px, py, VIA)
            row.terminals.append(Terminal(net, x + px, py, side))
        row.top = max(row.top, 4.2)
        return x + width

    def standard_row(self, row, devices):
        ports = {}
        for line in open(os.path.join(STDCELLS, "spice", "sg13g2_stdcell.spice")):
            words = line.split()
            if words[:1] == [".subckt"] or words[:1] == [".SUBCKT"]:
                ports[words[1]] = words[2:]
        x = 0.0
        for device in devices:
            x = self.standard_cell(row, x, device, ports[device.model])
        rails = (("VSS", 0.0), ("VDD", 3.78))
        for side, (left, right) in (("left", (-5.0, 0.0)), ("right", (x, x + 5.0))):
            for net, y in rails:
                self.box(row.cell, "Metal1", left, y - 0.22, right, y + 0.22)
            edge = left if side == "left" else right - 1.0
            self.box(row.cell, "NWell", left, 1.75, right, 4.17)
            self.pcell(row.cell, "ntap1", {"w": "1u", "l": "1u"}, edge, 2.5)
            self.box(row.cell, "Metal1", edge + 0.08, 2.53, edge + 0.92, 3.78)
            self.pcell(row.cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, edge, -0.39)
        self.stack(row.cell, -2.2, 0.0, "Metal1", "Metal2")
        row.terminals.append(Terminal("VSS", -2.2, 0.0, "down"))
        self.stack(row.cell, -1.4, 3.78, "Metal1", "Metal2")
        row.terminals.append(Terminal("VDD", -1.4, 3.78, "down"))
        row.bottom = min(row.bottom, -0.5)
        row.right = x + 5.0


def common_centroid(groups, rows, columns):
    """Unit names on a rows x columns grid, each pair of a net mirrored through the centre."""
    cells = [(r, c) for r in range(rows) for c in range(columns)]
    half = [cell for cell in cells if cell < (rows - 1 - cell[0], columns - 1 - cell[1])]
    pairs = []
    singles = []
    for top, bottom, count in groups:
        pairs += [((top, bottom), (top, bottom))] * (count // 2)
        if count % 2:
            singles.append((top, bottom))
    if len(singles) % 2:
        raise LayoutError("an odd number of odd capacitors cannot share the centre")
    mirrored = [(a, b) for a, b in zip(singles[0::2], singles[1::2])]
    total = len(pairs) + len(mirrored)
    if total > len(half):
        raise LayoutError(f"{2 * total} units do not fit a {rows} x {columns} array")

    # spread each capacitor over the array by its share
    ranked = []
    counts = {}
    for pair in pairs:
        counts[pair[0]] = counts.get(pair[0], 0) + 1
    seen = {}
    for pair in pairs:
        index = seen.get(pair[0], 0)
        seen[pair[0]] = index + 1
        ranked.append(((index + 0.5) / counts[pair[0]], pair))
    ranked.sort(key=lambda item: item[0])
    order = sorted(half, key=lambda cell: (abs(cell[0] - (rows - 1) / 2) + abs(cell[1] - (columns - 1) / 2)))
    grid = {}
    for cell, (first, second) in zip(order, mirrored):
        grid[cell] = first
        grid[(rows - 1 - cell[0], columns - 1 - cell[1])] = second
    free = [cell for cell in half if cell not in grid]
    for cell, (_, pair) in zip(free, ranked):
        grid[cell] = pair[0]
        grid[(rows - 1 - cell[0], columns - 1 - cell[1])] = pair[1]
    return grid


def array_groups(devices):
    groups = {}
    for device in devices:
        if device.model == "cap_cmim" and abs(device.um("w") - UNIT) < 1e-6 and not device.name.startswith("xcmfb"):
            key = device.name.split("[")[0]
            top, bottom = device.nets
            if key in groups and groups[key][:2] != (top, bottom):
                raise LayoutError(f"{key}: units on different nets")
            groups[key] = (top, bottom, groups.get(key, (0, 0, 0))[2] + 1)
    return groups


def build(drawing, name, files):
    subcircuits = netlist.read_subcircuits([os.path.join(ROOT, path) for path in files])
    devices = netlist.flatten(subcircuits, name)
    ports = subcircuits[name][1]
    layout = drawing.layout
    top = layout.create_cell(name)
    rows = []

    # CAPACITOR ARRAY
    groups = array_groups(devices)
    units = sum(count for _, _, count in groups.values())
    columns = 12 if units > 130 else 10
    inner_rows = -(-units // columns)
    if inner_rows % 2:
        inner_rows += 1
    grid = common_centroid(list(groups.values()), inner_rows, columns)
    for r in range(inner_rows + 2):
        row = Row(layout, f"{name}_array_{r}")
        x = 0.0
        for c in range(columns + 2):
            nets = grid.get((r - 1, c - 1), ("VSS", "VSS"))
            x = drawing.capacitor(row, x, 0.0, UNIT, nets[0], nets[1])
        row.right = x
        rows.append(row)

    # PASSIVES
    row = Row(layout, f"{name}_passive")
    x = 0.0
    for device in devices:
        if device.model == "cap_cmim" and device.name.split("[")[0] not in groups:
            x = drawing.capacitor(row, x, 0.0, device.um("w"), device.nets[0], device.nets[1])
    for device in devices:
        if device.model == "rppd":
            x = drawing.resistor(row, x, device)
    row.right = x
    rows.append(row)

    # TRANSISTORS
    for kind, ota_order, well in (("sg13_lv_pmos", OTA_PMOS, True), ("sg13_lv_nmos", OTA_NMOS, False)):
        chosen = [device for device in devices if device.model == kind]
        ota = []
        for base in ota_order:
            ota += [device for device in chosen if device.name.split("[")[0] == f"xota.{base}"]
        for first, second in INTERLEAVED:
            a = [device for device in ota if device.name.split("[")[0] == f"xota.{first}"]
            b = [device for device in ota if device.name.split("[")[0] == f"xota.{second}"]
            if not a or len(a) != len(b):
                continue
            mixed = []
            for index in range(len(a)):
                mixed += [a[index], b[index]] if index % 2 == 0 else [b[index], a[index]]
            start = ota.index(a[0])
            ota = [device for device in ota if device not in a + b]
            ota[start:start] = mixed
        rest = [device for device in chosen if device not in ota]
        for part, group in (("ota", ota), ("switches", rest)):
            if not group:
                continue
            row = Row(layout, f"{name}_{part}_{'p' if well else 'n'}")
            x = 0.0
            for device in group:
                x = drawing.mos(row, x, device)
            row.right = x
            drawing.ring(row, "VDD" if well else "VSS", well)
            rows.append(row)

    # TEST-MODE LOGIC
    logic = [device for device in devices if device.model.startswith("sg13g2_")]
    if logic:
        row = Row(layout, f"{name}_logic")
        drawing.standard_row(row, logic)
        rows.append(row)

    quiet = {top_net for top_net, _, _ in groups.values()}
    switching = set(CLOCKS) | {net for device in logic for net in device.nets} - set(SHIELDS)
    route(drawing, top, rows, ports, quiet, switching)
    return top


def high_impedance(net):
    return net in HIGH_IMPEDANCE or net.startswith("xota.")


def wide(net, following, quiet):
    """Top plates and CMFB bank plates keep the wide pitch to their neighbours."""
    return net is None or net in quiet or net in BANK_A + BANK_B or following in BANK_A + BANK_B


def order(nets, quiet, switching=frozenset()):
    """Top plates, VSS, the high-impedance nets, VDD, the driven analog nets, then the clocks and logic nets;
    None leaves a track empty.

    Among the high-impedance nets the OTA's inner nets come first, beside VSS. The two CMFB banks sit on either
    side of the nearly constant IB, CMO and VBN: a plate of one bank beside one of the other swaps its voltage
    every phase and so acts as a third bank of the wrong polarity (design notes, drawn integrators).
    """
    calm = sorted(net for net in nets if net in quiet)
    inner = sorted(net for net in nets if net.startswith("xota."))
    bank_b = [net for net in BANK_B if net in nets]
    bank_a = [net for net in BANK_A if net in nets]
    steady = sorted(net for net in nets if high_impedance(net) and net not in inner + bank_a + bank_b)
    high = inner + ([None] if inner and bank_b else []) + bank_b + steady + bank_a
    driven = sorted(net for net in nets if net not in quiet and not high_impedance(net) and net not in SHIELDS)
    analog = [net for net in driven if net not in switching]
    logic = [net for net in driven if net in switching]
    driven = analog + ([None] if analog and logic else []) + logic
    tracks = list(calm)
    if "VSS" in nets:
        tracks.append("VSS")
    elif calm and (high or driven):
        tracks.append(None)
    tracks += high
    if "VDD" in nets:
        tracks.append("VDD")
    elif high and driven:
        tracks.append(None)
    return tracks + driven


def route(drawing, top, rows, ports, quiet, switching):
    """One Metal3 track a net in each channel between rows, Metal4 trunks at the left joining the channels.

    A top plate carries the branch charge into a virtual ground, so any coupling from a driven net onto it is
    an extra branch. Its tracks and trunks are therefore kept together, and a VSS track or trunk (or an empty
    one) stands between them and the driven nets.
    """
    channels = [[] for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        for terminal in row.terminals:
            channels[index + 1 if terminal.side == "down" else index].append((row, terminal))
    for channel in channels:
        for side in ("down", "up"):
            xs = sorted(t.x for _, t in channel if t.side == side)
            for a, b in zip(xs, xs[1:]):
                if b - a < STUB_CLEARANCE:
                    raise LayoutError(f"two stubs {b - a:.3f} um apart at x = {a:.3f}")

    for row in rows:
        for terminal in row.terminals:
            for other in row.terminals:
                if other is terminal or abs(other.x - terminal.x) >= STUB_CLEARANCE:
                    continue
                below = other.y < terminal.y
                if abs(other.y - terminal.y) < 1.0:
                    raise LayoutError(f"{row.cell.name}: pads of {terminal.net} and {other.net} touch at "
                                      f"({terminal.x:.3f}, {terminal.y:.3f})")
                if (terminal.side == "down") == below:
                    raise LayoutError(f"{row.cell.name}: the stub of {terminal.net} at ({terminal.x:.3f}, "
                                      f"{terminal.y:.3f}) crosses the pad of {other.net} at ({other.x:.3f}, {other.y:.3f})")

    nets_by_channel = []
    for channel in channels:
        nets = {t.net for _, t in channel}
        if any(high_impedance(net) for net in nets):
            nets |= set(SHIELDS)
        nets_by_channel.append(order(nets, quiet, switching))
    channel_of = {}
    for index, nets in enumerate(nets_by_channel):
        for net in nets:
            if net is not None:
                channel_of.setdefault(net, []).append(index)
    trunks = [net for net in order(set(channel_of), quiet, switching)
              if net is None or len(channel_of[net]) > 1]
    trunk_x = {}
    x = -6.0
    for net, following in zip(trunks, trunks[1:] + [None]):
        if net is not None:
            trunk_x[net] = x
        x -= QUIET_PITCH if wide(net, following, quiet) else TRUNK_PITCH

    # stack rows and channels from the top down
    y = 0.0
    track_y = []
    for index, nets in enumerate(nets_by_channel):
        tracks = {}
        position = y - 0.6 - TRACK_PITCH / 2
        for net, following in zip(nets, nets[1:] + [None]):
            tracks[net] = snap(position)
            position -= QUIET_PITCH if wide(net, following, quiet) else TRACK_PITCH
        track_y.append(tracks)
        height = y - position + 0.6 - TRACK_PITCH / 2
        y -= height
        if index < len(rows):
            row = rows[index]
            row.origin = snap(y - row.top)
            top.insert(pya.DCellInstArray(row.cell.cell_index(), pya.DTrans(0, snap(row.origin))))
            y -= row.top - row.bottom

    # tracks and stubs
    for index, channel in enumerate(channels):
        shielded = any(high_impedance(net) for net in nets_by_channel[index] if net is not None)
        reach = [t.x for _, t in channel] + [trunk_x[net] for net in nets_by_channel[index] if net in trunk_x]
        for net in nets_by_channel[index]:
            if net is None:
                continue
            ty = track_y[index][net]
            xs = [row_terminal[1].x for row_terminal in channel if row_terminal[1].net == net]
            if net in trunk_x:
                xs.append(trunk_x[net])
                drawing.stack(top, trunk_x[net], ty, "Metal3", "Metal4")
            if shielded and net in SHIELDS:
                xs += [min(reach), max(reach)]
            if len(xs) == 1 and net in ports:
                xs.append(xs[0] - 2.0)
            drawing.box(top, "Metal3", min(xs) - PAD / 2, ty - TRACK / 2, max(xs) + PAD / 2, ty + TRACK / 2)
        for row, terminal in channel:
            ty = track_y[index][terminal.net]
            y0 = row.origin + terminal.y
            layer = "Metal2" if terminal.side == "down" else "Metal4"
            drawing.box(top, layer, terminal.x - STUB / 2, min(y0, ty), terminal.x + STUB / 2, max(y0, ty))
            if terminal.side == "down":
                drawing.stack(top, terminal.x, ty, "Metal2", "Metal3", STUB, PAD)
            else:
                drawing.stack(top, terminal.x, ty, "Metal3", "Metal4", STUB, PAD)

    # trunks
    for net, x in trunk_x.items():
        ys = [track_y[index][net] for index in channel_of[net]]
        drawing.box(top, "Metal4", x - TRACK / 2, min(ys) - PAD / 2, x + TRACK / 2, max(ys) + PAD / 2)

    # port labels on the topmost track of each port
    for net in ports:
        if net not in channel_of:
            raise LayoutError(f"port {net} reaches no device")
        index = channel_of[net][0]
        ty = track_y[index][net]
        xs = [t.x for _, t in channels[index] if t.net == net] + ([trunk_x[net]] if net in trunk_x else [])
        x = min(xs)
        drawing.box(top, "Metal3", x - PAD / 2, ty - TRACK / 2, x + PAD / 2, ty + TRACK / 2)
        top.shapes(drawing.layout.layer(*PIN["Metal3"])).insert(
            pya.DBox(x - PAD / 2, ty - TRACK / 2, x + PAD / 2, ty + TRACK / 2))
        top.shapes(drawing.layout.layer(*TEXT["Metal3"])).insert(pya.DText(net, x, ty))


def main():
    os.makedirs(OUTPUT, exist_ok=True)
    for name, files in CELLS.items():
        drawing = Drawing()
        top = build(drawing, name, files)
        for cell in list(drawing.layout.each_cell()):
            if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
                cell.delete()
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        drawing.layout.write(os.path.join(OUTPUT, f"{name}.gds"), options)
        box = top.dbbox()
        print(f"{name}: {box.width():.1f} um x {box.height():.1f} um")


main()
