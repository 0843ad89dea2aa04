# Run from the project root: klayout -zz -r layout/integrators.py (KLAYOUT_PATH must reach the kit's PCells).
import itertools
import os
import sys

import pya

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "layout"))
import netlist  # noqa: E402
from draw import OUTPUT, PAD, VIA, Drawing, LayoutError, pins  # noqa: E402

STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
SCHEMATICS = ["circuit/ota.sp", "circuit/cmfb.sp", "circuit/tgate.sp"]
OTA_PINS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "CMO", "VBN", "IB", "LOADG", "LOADGATE")
CMFB_PINS = ("VDD", "VSS", "OUTP", "OUTN", "VCM", "VBN", "CMO", "P1", "P1B", "P2", "P2B")

# WIDTHS AND PITCHES (um)
RAIL = 2.0              # VDD and VSS inside the block
RING = 2.0              # supply rings round the block
LINE = 0.2              # phase, logic and branch lines
ANALOG = 0.3            # signal trunks, virtual grounds and top plates
PHASE_PITCH = 0.42
SIGNAL_PITCH = 0.6
STUB_PITCH = 0.42       # Metal2 stubs from the logic pins, 0.2 wide
TRACK_PITCH = 0.45      # phase and logic tracks above the array
ROW = 4.8               # switch rows in a column

# switch row, heights from the diffusion's lower edge
GATE_N = 2.0
GATE_P = 2.6
NEAR = -0.7             # the terminal that leaves outwards (tgate A, nsw to VCM) or to the virtual ground
FAR = -1.35             # the terminal that leaves inwards (tgate B, nsw top plate)

RESERVED_ROWS = {"int_bp": 8, "int_lp": 2}  # select and park switches of the programmable corner, two MOS a part


class Frame:
    """Local coordinates of a switch column: x grows inwards from the outer edge, mirrored for the n side."""

    def __init__(self, drawing, cell, outer, sign):
        self.drawing = drawing
        self.cell = cell
        self.outer = outer
        self.sign = sign

    def x(self, local):
        return self.outer + self.sign * local

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(self.cell, layer, self.x(x0), y0, self.x(x1), y1)

    def stack(self, x, y, bottom, top, width=PAD, height=PAD):
        self.drawing.stack(self.cell, self.x(x), y, bottom, top, width, height)

    def square(self, layer, x, y, size):
        self.drawing.square(self.cell, layer, self.x(x), y, size)

    def pcell(self, name, params, x, y):
        if self.sign > 0:
            return self.drawing.pcell(self.cell, name, params, self.x(x), y)
        return self.drawing.pcell(self.cell, name, params, self.x(x), y, rotation=2, mirror=True)


class Block:
    def __init__(self, name, files):
        self.name = name
        self.drawing = Drawing()
        self.layout = self.drawing.layout
        self.cell = self.layout.create_cell(name)
        self.subcircuits = netlist.read_subcircuits([os.path.join(ROOT, path) for path in files])
        self.devices = {device.name: device for device in netlist.flatten(self.subcircuits, name)}
        self.ports = self.subcircuits[name][1]
        self.instances = {words[0]: words for words in self.subcircuits[name][2] if words[0][0].lower() == "x"}
        self.drawn = {}

    # BOOKKEEPING
    def mark(self, name, where):
        if name not in self.devices:
            raise LayoutError(f"{self.name}: no device {name} in the netlist")
        if name in self.drawn:
            raise LayoutError(f"{self.name}: {name} drawn twice ({self.drawn[name]} and {where})")
        self.drawn[name] = where

    def device(self, name):
        if name not in self.devices:
            raise LayoutError(f"{self.name}: no device {name} in the netlist")
        return self.devices[name]

    def nets(self, instance):
        words = self.instances.get(instance)
        if words is None:
            raise LayoutError(f"{self.name}: no instance {instance}")
        return [word for word in words[1:-1] if "=" not in word], words[-1]

    def check_drawn(self):
        missing = sorted(set(self.devices) - set(self.drawn))
        if missing:
            raise LayoutError(f"{self.name}: {len(missing)} devices not drawn, first {missing[:5]}")

    # PRIMITIVES
    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(self.cell, layer, x0, y0, x1, y1)

    def stack(self, x, y, bottom, top, width=PAD, height=PAD):
        self.drawing.stack(self.cell, x, y, bottom, top, width, height)

    def square(self, layer, x, y, size):
        self.drawing.square(self.cell, layer, x, y, size)

    def wire(self, layer, points, width):
        """A named wire: straight segments through the points on one layer."""
        half = width / 2
        end = max(half, 0.15)
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if abs(x1 - x0) > 0.001 and abs(y1 - y0) > 0.001:
                raise LayoutError(f"{self.name}: diagonal segment on {layer} from ({x0}, {y0}) to ({x1}, {y1})")
            if abs(y1 - y0) <= 0.001:
                self.box(layer, min(x0, x1) - end, y0 - half, max(x0, x1) + end, y0 + half)
            else:
                self.box(layer, x0 - half, min(y0, y1) - end, x0 + half, max(y0, y1) + end)

    def place(self, path, x, y):
        """Copies a drawn cell's GDS into the block with its lower-left corner at (x, y); returns its pins."""
        if not os.path.isfile(path):
            raise LayoutError(f"{self.name}: {path} is missing; build the sub-cells first")
        source = pya.Layout()
        source.read(path)
        tops = source.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells")
        target = self.layout.create_cell(tops[0].name)
        target.copy_tree(tops[0])
        box = target.dbbox()
        trans = pya.DTrans(0, False, x - box.left, y - box.bottom)
        self.cell.insert(pya.DCellInstArray(target.cell_index(), trans))
        found = {}
        for net, shapes in pins(target, self.layout).items():
            found[net] = [(layer, trans * shape) for layer, shape in shapes]
        return target, trans * box, found


def expect(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise LayoutError(f"{where}: no pin {', '.join(missing)}")


def pin_box(found, net, where, layer=None):
    shapes = [shape for shape in found.get(net, []) if layer is None or shape[0] == layer]
    if not shapes:
        raise LayoutError(f"{where}: no pin {net}")
    return shapes[0]


# SWITCH COLUMNS
def mirror_name(instance):
    if instance[-1] not in "pn":
        raise LayoutError(f"switch {instance} is named for neither side")
    return instance[:-1] + ("n" if instance[-1] == "p" else "p")


def column_rows(block, left_ground):
    """Rows of the p-side column from the top: tgates by branch, reserved rows, the output tap, then the
    top-plate switches that close on the p-side virtual ground, own branch first."""
    switches = {name: block.nets(name) for name in block.instances}
    switches = {name: nets for name, (nets, model) in switches.items() if model in ("tgate", "nsw")}
    for name, nets in switches.items():
        if block.nets(name)[1] == "nsw" and len(nets) != 4:
            raise LayoutError(f"{name}: an nsw has four nodes")
    tgates = [name for name in switches if block.nets(name)[1] == "tgate" and name.endswith("p")]
    grounding = [name for name in switches if block.nets(name)[1] == "nsw" and switches[name][1] == left_ground]
    plates = [switches[name][0] for name in grounding]
    own = [plate for plate in plates if plate.endswith("p")]
    crossed = [plate for plate in plates if plate.endswith("n")]
    rows = [("tgate", name) for name in tgates]
    rows += [("reserved", None)] * RESERVED_ROWS[block.name]
    rows.append(("tap", None))
    for plate in own + crossed:
        pair = [name for name in switches if block.nets(name)[1] == "nsw" and switches[name][0] == plate]
        pair.sort(key=lambda name: switches[name][1] != "VCM")
        if len(pair) != 2 or switches[pair[0]][1] != "VCM":
            raise LayoutError(f"top plate {plate}: expected one switch to VCM and one to a virtual ground")
        rows += [("nsw", name) for name in pair]
    return rows, switches, crossed


def net_mirror(block, rows, switches):
    """p-side net to n-side net, read from each switch and its mirror; gates map to themselves."""
    mapping = {}
    for kind, name in rows:
        if name is None:
            continue
        partner = mirror_name(name)
        if partner not in switches:
            raise LayoutError(f"{block.name}: {name} has no mirror {partner}")
        for net, other in zip(switches[name], switches[partner]):
            if mapping.setdefault(net, other) != other:
                raise LayoutError(f"{block.name}: {net} mirrors to both {mapping[net]} and {other}")
    for net, other in list(mapping.items()):
        if mapping.setdefault(other, net) != net:
            raise LayoutError(f"{block.name}: {other} mirrors to both {mapping[other]} and {net}")
    return mapping


class ColumnPlan:
    """x positions inside a switch column, from its outer edge inwards."""

    def __init__(self, phases, signals, risers):
        self.phases = {net: 0.6 + PHASE_PITCH * index for index, net in enumerate(phases)}
        self.shield = 0.6 + PHASE_PITCH * len(phases) + 0.5               # VSS between the phases and the signals
        start = self.shield + 0.9
        self.signals = {net: start + SIGNAL_PITCH * index for index, net in enumerate(signals)}
        self.vss = start + SIGNAL_PITCH * len(signals) + 0.6           # VSS rail, left edge
        self.nmos = self.vss + RAIL + 0.8
        self.well = self.nmos + 2.0
        self.pmos = self.well + 0.6
        self.vdd = self.pmos + 1.6                                      # VDD rail, left edge
        self.well_end = self.vdd + RAIL + 0.4
        self.inner = self.vdd + 0.3                                     # row lines end here, over the VDD rail
        self.risers = {net: self.inner + 0.6 + SIGNAL_PITCH * index for index, net in enumerate(risers)}
        self.width = self.inner + 0.6 + SIGNAL_PITCH * len(risers)


def mos(block, frame, device, x, y, where):
    """One kit MOS with a gate head above the diffusion; returns its left, right and gate x (local)."""
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[device.model]
    width, length = device.um("w"), device.um("l")
    fingers = int(device.params.get("ng", 1))
    if fingers != 1:
        raise LayoutError(f"{device.name}: a switch has one finger")
    child = frame.pcell(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": 1}, x, y)
    active = block.drawing.extent(child, "Activ")
    poly = block.drawing.extent(child, "GatPoly")
    block.mark(device.name, where)
    left, right = x + active.left + 0.15, x + active.right - 0.15
    gate = x + (poly.left + poly.right) / 2
    head = max(length, 0.5) / 2
    frame.box("GatPoly", gate - head, y + width + 0.1, gate + head, y + width + 0.7)
    frame.square("Cont", gate, y + width + 0.43, 0.16)
    return left, right, gate, y + width + 0.43


def terminal(frame, x, y, level, top):
    """Metal1 from the diffusion's lower edge down to a via stack at (x, level)."""
    frame.box("Metal1", x - 0.08, level - 0.2, x + 0.08, y + 0.1)
    frame.box("Metal1", x - 0.15, level - 0.2, x + 0.15, level + 0.2)
    frame.stack(x, level, "Metal2", top)
    frame.square("Via1", x, level, VIA)


def gate_contact(frame, x, contact, level):
    frame.box("Metal1", x - 0.13, contact - 0.13, x + 0.13, level)
    frame.box("Metal1", x - 0.15, level - 0.2, x + 0.15, level + 0.2)
    frame.stack(x, level, "Metal2", "Metal3")
    frame.square("Via1", x, level, VIA)


def tap_strip(block, frame, x0, y0, y1, well):
    """Substrate (ptap) or well (ntap) contacts under a 2 um Metal1 rail."""
    frame.box("Metal1", x0, y0, x0 + RAIL, y1)
    frame.box("Activ", x0 + 0.2, y0 + 0.2, x0 + RAIL - 0.2, y1 - 0.2)
    if not well:
        frame.box("pSD", x0 + 0.17, y0 + 0.17, x0 + RAIL - 0.17, y1 - 0.17)
    count = int((y1 - y0 - 0.8) / 0.5)
    for index in range(count + 1):
        for column in (0.5, 1.0, 1.5):
            frame.square("Cont", x0 + column, y0 + 0.4 + index * (y1 - y0 - 0.8) / count, 0.16)


def draw_column(block, frame, plan, rows, switches, mapping, top):
    """Draws one switch column; returns the inward line ends {row index: [(net, y, x local)]} and its rails."""
    side = "n" if frame.sign < 0 else "p"
    ends = {}
    y = top
    ys = []
    for index, (kind, name) in enumerate(rows):
        ys.append(y)
        if kind in ("tgate", "nsw"):
            instance = name if side == "p" else mirror_name(name)
            nets = switches[instance]
            expected = [mapping.get(net, net) for net in switches[name]]
            if nets != expected:
                raise LayoutError(f"{block.name}: {instance} has nets {nets}, its mirror place expects {expected}")
            where = f"{side} column row {index}"
            if kind == "tgate":
                near, far, clock, clock_bar = nets[0], nets[1], nets[2], nets[3]
                nl, nr, ng, nc = mos(block, frame, block.device(f"{instance}.XN"), plan.nmos, y, where)
                pl, pr, pg, pc = mos(block, frame, block.device(f"{instance}.XP"), plan.pmos, y, where)
                terminal(frame, nl, y, y + NEAR, "Metal3")
                terminal(frame, pl, y, y + NEAR, "Metal2")
                frame.box("Metal2", nl, y + NEAR - 0.1, pl, y + NEAR + 0.1)
                terminal(frame, nr, y, y + FAR, "Metal2")
                terminal(frame, pr, y, y + FAR, "Metal3")
                frame.box("Metal2", nr, y + FAR - 0.1, pr, y + FAR + 0.1)
                gate_contact(frame, ng, nc, y + GATE_N)
                gate_contact(frame, pg, pc, y + GATE_P)
                lines = [(near, y + NEAR, nl, "out"), (far, y + FAR, pr, "in"),
                         (clock, y + GATE_N, ng, "out"), (clock_bar, y + GATE_P, pg, "out")]
            else:
                plate, other, clock = nets[0], nets[1], nets[2]
                nl, nr, ng, nc = mos(block, frame, block.device(f"{instance}.XN"), plan.nmos, y, where)
                terminal(frame, nl, y, y + NEAR, "Metal3")
                terminal(frame, nr, y, y + FAR, "Metal3")
                gate_contact(frame, ng, nc, y + GATE_N)
                toward = "out" if other == "VCM" else "ground"
                lines = [(other, y + NEAR, nl, toward), (plate, y + FAR, nr, "in"), (clock, y + GATE_N, ng, "out")]
            for net, level, x, toward in lines:
                if toward == "out":
                    target = plan.phases.get(net, plan.signals.get(mapping_back(mapping, net)))
                    if target is None:
                        raise LayoutError(f"{block.name}: no trunk for {net} in the {side} column")
                    frame.box("Metal3", target - 0.15, level - LINE / 2, x, level + LINE / 2)
                    layer = "Metal2"
                    frame.square("Via2", target, level, VIA)
                elif toward == "ground":
                    frame.box("Metal3", x, level - ANALOG / 2, plan.inner, level + ANALOG / 2)
                    ends.setdefault(index, []).append((net, level))
                else:
                    frame.box("Metal3", x, level - LINE / 2, plan.inner, level + LINE / 2)
                    ends.setdefault(index, []).append((net, level))
        y -= ROW

    # rails and wells
    low, high = ys[-1] - 4.6, ys[0] + 5.6
    tap_strip(block, frame, plan.vss, low, high, well=False)
    tap_strip(block, frame, plan.vdd, low, high, well=True)
    frame.box("NWell", plan.well, low - 0.4, plan.well_end, high + 0.4)
    return ends, ys, (low, high)


def mapping_back(mapping, net):
    """The p-side name of an n-side net (columns key their trunks by the p side's names)."""
    return mapping.get(net, net)


# ARRAY ENTRIES
class Obstacles:
    """The placed shapes of one sub-cell by layer, to find a free height for a wire that enters it."""

    def __init__(self, block, cell, trans):
        self.block = block
        self.regions = {}
        for name in ("Metal2", "Metal3", "Metal4"):
            index = block.drawing.layers[name]
            region = pya.Region(cell.begin_shapes_rec(index))
            self.regions[name] = region.transformed(trans.to_itrans(block.layout.dbu)).merged()

    def free(self, layer, x0, y0, x1, y1):
        dbu = self.block.layout.dbu
        probe = pya.Region(pya.Box(round(min(x0, x1) / dbu), round(y0 / dbu),
                                   round(max(x0, x1) / dbu), round(y1 / dbu)))
        return (self.regions[layer] & probe).is_empty()


def entry(block, obstacles, net, pin, edge, levels, avoid, layers):
    """A height where a wire from outside the edge reaches the pin's centre line without touching the
    sub-cell's other shapes: one of the given levels if one is free, else the free height nearest them that
    keeps clear of the heights in avoid. Returns (y, approach layer)."""
    layer, box = pin
    centre = box.center().x
    wanted = sum(levels) / len(levels) if levels else box.center().y
    step = 0.05
    count = int((box.height() - 1.0) / step)
    candidates = [box.bottom + 0.5 + index * step for index in range(count + 1)]
    candidates.sort(key=lambda y: abs(y - wanted))
    candidates = [y for y in levels if box.bottom + 0.5 <= y <= box.top - 0.5] + \
        [y for y in candidates if all(abs(y - other) >= 0.7 for other in list(avoid) + list(levels))]
    for approach in layers:
        if approach == layer:
            continue
        low, high = sorted((METAL_ORDER.index(approach), METAL_ORDER.index(layer)))
        between = METAL_ORDER[low + 1:high]
        for y in candidates:
            if not obstacles.free(approach, edge, y - 0.5, centre + 0.45 * (1 if centre > edge else -1), y + 0.5):
                continue
            if all(obstacles.free(level, centre - 0.45, y - 0.45, centre + 0.45, y + 0.45) for level in between):
                return y, approach
    raise LayoutError(f"{block.name}: no free way into pin {net} of the array")


METAL_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS_BY_LEVEL = ["Via1", "Via2", "Via3", "Via4"]


def leave(block, pin, box, length):
    """Extends a sub-cell's pin outwards past the cell's edge; returns the centre of the stub's far end."""
    layer, shape = pin
    centre = shape.center()
    if abs(shape.top - box.top) < 0.01:
        block.box(layer, shape.left, shape.bottom, shape.right, box.top + length + 0.2)
        return centre.x, box.top + length
    if abs(shape.bottom - box.bottom) < 0.01:
        block.box(layer, shape.left, box.bottom - length - 0.2, shape.right, shape.top)
        return centre.x, box.bottom - length
    if abs(shape.left - box.left) < 0.01:
        block.box(layer, box.left - length - 0.2, shape.bottom, shape.right, shape.top)
        return box.left - length, centre.y
    if abs(shape.right - box.right) < 0.01:
        block.box(layer, shape.left, shape.bottom, box.right + length + 0.2, shape.top)
        return box.right + length, centre.y
    raise LayoutError(f"{block.name}: pin on {layer} at {shape} does not touch its cell's edge")


def via_between(block, x, y, first, second):
    a, b = sorted((METAL_ORDER.index(first), METAL_ORDER.index(second)))
    if a != b:
        block.stack(x, y, METAL_ORDER[a], METAL_ORDER[b])


# TEST LOGIC
def via_sites(block, metal, label, where):
    """Via1 sites on the pin's own Metal1, the best one for each x: {x: (y, distance from the label)}."""
    dbu = block.layout.dbu
    point = pya.Point(round(label[0] / dbu), round(label[1] / dbu))
    shape = [polygon for polygon in metal.each() if polygon.inside(point)]
    if not shape:
        raise LayoutError(f"{where}: the label lies on no Metal1")
    polygon = pya.Region(shape[0])
    box = shape[0].bbox()
    sites = {}
    for i in range(0, box.width() + 1, 10):
        for j in range(0, box.height() + 1, 10):
            x, y = box.left + i, box.bottom + j
            fits = False
            for half_x, half_y in ((105, 145), (145, 105)):
                enclosure = pya.Region(pya.Box(x - half_x, y - half_y, x + half_x, y + half_y))
                if (enclosure - polygon).is_empty():
                    fits = True
                    break
            if not fits:
                continue
            x, y = round(x * dbu, 3), y * dbu
            cost = abs(x - label[0]) + abs(y - label[1])
            if x not in sites or cost < sites[x][1]:
                sites[x] = (y, cost)
    if not sites:
        raise LayoutError(f"{where}: no room for a via on the pin")
    return sites


def choose_sites(candidates, taken, where):
    """One site a pin, every stub at least a stub pitch from the others; the least total distance wins."""
    best = None
    for combination in itertools.product(*[sorted(sites.items()) for sites in candidates]):
        xs = [x for x, _ in combination]
        if any(abs(a - b) < STUB_PITCH for a in xs for b in taken):
            continue
        if any(abs(a - b) < STUB_PITCH for i, a in enumerate(xs) for b in xs[i + 1:]):
            continue
        cost = sum(site[1] for _, site in combination)
        if best is None or cost < best[0]:
            best = (cost, [(x, site[0]) for x, site in combination])
    if best is None:
        raise LayoutError(f"{where}: no via sites clear of each other")
    return best[1]


def logic_row(block, devices, centre, y0):
    """The kit's standard cells in one row centred on the block's axis, flipped so that VSS runs along its top;
    returns the pins' stubs [(net, x, y)], the row's extent and its rails' heights."""
    source = pya.Layout()
    source.read(os.path.join(STDCELLS, "gds", "sg13g2_stdcell.gds"))
    for device in devices:
        if source.cell(device.model) is None:
            raise LayoutError(f"the kit has no standard cell {device.model}")
    span = sum(source.cell(device.model).dbbox_per_layer(source.layer(8, 0)).width() for device in devices)
    x0 = centre - span / 2 - 2.0
    ports = {}
    for line in open(os.path.join(STDCELLS, "spice", "sg13g2_stdcell.spice")):
        words = line.split()
        if words[:1] in ([".subckt"], [".SUBCKT"]):
            ports[words[1]] = words[2:]
    copied = {}
    stubs = []
    height = 3.78
    x = x0 + 2.0
    for device in devices:
        if device.model not in copied:
            target = block.layout.create_cell(device.model)
            target.copy_tree(source.cell(device.model))
            labels = {}
            for shape in target.shapes(block.layout.layer(8, 25)).each():
                if shape.is_text():
                    labels[shape.text.string] = (shape.text.x * block.layout.dbu, shape.text.y * block.layout.dbu)
            metal = pya.Region(target.shapes(block.drawing.layers["Metal1"])).merged()
            width = target.dbbox_per_layer(block.drawing.layers["Metal1"]).width()
            copied[device.model] = (target, labels, metal, width)
        target, labels, metal, width = copied[device.model]
        # mirrored about the row's centre line: VDD at the bottom, VSS on top
        block.cell.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(0, True, x, y0 + height)))
        block.mark(device.name, "logic row")
        pairs = [(port, net) for port, net in zip(ports[device.model], device.nets) if port not in ("VDD", "VSS")]
        candidates = [via_sites(block, metal, labels[port], f"{device.name}.{port}") for port, _ in pairs]
        chosen = choose_sites(candidates, [stub[1] - x for stub in stubs], device.name)
        sites = [(net, px, py) for (port, net), (px, py) in zip(pairs, chosen)]
        for net, px, py in sites:
            stubs.append((net, x + px, y0 + height - py))
            block.square("Via1", x + px, y0 + height - py, VIA)
        x += width
    right = x + 2.0

    # rails past the ends, ties at both ends
    for left, end in ((x0, x0 + 2.0), (right - 2.0, right)):
        block.box("Metal1", left, y0 + height - 0.22, end, y0 + height + 0.22)
        block.box("Metal1", left, y0 - 0.22, end, y0 + 0.22)
        block.box("NWell", left, y0 - 0.39, end, y0 + 2.03)
        block.drawing.pcell(block.cell, "ntap1", {"w": "1u", "l": "1u"}, left + 0.5, y0 + 0.3)
        block.box("Metal1", left + 0.58, y0, left + 1.42, y0 + 1.0)
        block.drawing.pcell(block.cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, left + 0.6, y0 + height - 1.15)
        block.box("Metal1", left + 0.68, y0 + height - 1.15, left + 1.3, y0 + height)
    return stubs, (x0, right), (y0, y0 + height)


# THE INTEGRATOR
def build(name, files):
    block = Block(name, files)
    words = block.instances.get("xota")
    if words is None or words[-1] != "ota":
        raise LayoutError(f"{name}: no ota instance xota")
    ota_nets = dict(zip(block.subcircuits["ota"][1], words[1:-1]))
    cmfb_words = block.instances.get("xcmfb")
    if cmfb_words is None or cmfb_words[-1] != "cmfb":
        raise LayoutError(f"{name}: no cmfb instance xcmfb")
    cmfb_nets = dict(zip(block.subcircuits["cmfb"][1], cmfb_words[1:-1]))
    ground, output = ota_nets["INN"], ota_nets["OUTP"]

    rows, switches, crossed = column_rows(block, ground)
    mapping = net_mirror(block, rows, switches)
    if mapping.get(ground) != ota_nets["INP"] or mapping.get(output, ota_nets["OUTN"]) != ota_nets["OUTN"]:
        raise LayoutError(f"{name}: the switches' mirror does not match the OTA's inputs and outputs")
    mapping.setdefault(output, ota_nets["OUTN"])
    mapping.setdefault(ota_nets["OUTN"], output)
    position = rows.index(("tap", None))
    rows.insert(position, ("supply", None))

    # trunks of the p column, named by the p side
    phases, signals = [], ["VCM", output]
    for kind, instance in rows:
        if kind not in ("tgate", "nsw"):
            continue
        nets = switches[instance]
        gates = nets[2:4] if kind == "tgate" else nets[2:3]
        for net in gates:
            if net not in phases:
                phases.append(net)
        if kind == "tgate" and nets[0] not in signals:
            signals.append(nets[0])
    for net in ("P1", "P1B", "P2", "P2B"):
        if cmfb_nets[net] not in phases:
            phases.append(cmfb_nets[net])
    inward = []
    for kind, instance in rows:
        if kind == "tgate" and switches[instance][1] not in inward:
            inward.append(switches[instance][1])
        if kind == "nsw" and switches[instance][0] not in crossed and switches[instance][0] not in inward:
            inward.append(switches[instance][0])
    gap = [ground] + crossed + inward + [output, "VSS"] + [mapping[net] for net in crossed]
    plan = ColumnPlan(phases, signals, gap)

    # SUB-CELLS
    array_path = os.path.join(OUTPUT, f"{name}_array.gds")
    ota_path = os.path.join(OUTPUT, "ota_core.gds")
    cmfb_path = os.path.join(OUTPUT, "cmfb.gds")
    sizes = {}
    for key, path in (("array", array_path), ("ota", ota_path), ("cmfb", cmfb_path)):
        if not os.path.isfile(path):
            raise LayoutError(f"{name}: {path} is missing; build the sub-cells first")
        probe = pya.Layout()
        probe.read(path)
        sizes[key] = probe.top_cell().dbbox()
    # horizontal floorplan: the columns hug the array; below it only their trunks must clear the OTA and CMFB
    ring_inner = 2 * RING + 0.6
    reach_out = max(sizes["array"].width() / 2 + 1.0 + plan.width,
                    max(sizes["ota"].width(), sizes["cmfb"].width()) / 2 + 1.0 + plan.vss)
    width = 2 * (ring_inner + 1.0 + reach_out)
    axis = width / 2
    left_outer, right_outer = axis - reach_out, axis + reach_out
    left = Frame(block.drawing, block.cell, left_outer, +1)
    right = Frame(block.drawing, block.cell, right_outer, -1)

    # vertical floorplan, bottom up
    bottom_nets = [cmfb_nets["P1"], cmfb_nets["P1B"], cmfb_nets["P2"], cmfb_nets["P2B"], "VSS", "VCM"]
    bottom_tracks = {net: ring_inner + 1.0 + 0.7 * index for index, net in enumerate(reversed(bottom_nets))}
    cmfb_y = max(bottom_tracks.values()) + 1.5
    between = cmfb_y + sizes["cmfb"].height()
    ota_y = between + 4.6
    ota_top = ota_y + sizes["ota"].height()
    output_line = ota_top + 0.8
    ground_line = ota_top + 1.6
    shield_line = ota_top + 2.4
    # crossing top plates in mirrored pairs, VSS between the pairs
    crossing_lines, crossing_shields = {}, []
    y = ota_top + 3.3
    for net in crossed:
        crossing_shields.append(y)
        crossing_lines[net], crossing_lines[mapping[net]] = y + 0.8, y + 1.6
        y += 2.4
    if crossed:
        crossing_shields.append(y)
    array_y = y + 1.5
    array_top = array_y + sizes["array"].height()

    # PLACEMENT
    _, array_box, array_pins = block.place(array_path, axis - sizes["array"].width() / 2, array_y)
    _, ota_box, ota_pins = block.place(ota_path, axis - sizes["ota"].width() / 2, ota_y)
    _, cmfb_box, cmfb_pins = block.place(cmfb_path, axis - sizes["cmfb"].width() / 2, cmfb_y)
    expect(ota_pins, OTA_PINS, "ota_core")
    expect(cmfb_pins, CMFB_PINS, "cmfb")
    array_nets = sorted({net for device in block.devices.values() if device.name.startswith("xc")
                         and not device.name.startswith("xcmfb") for net in device.nets})
    expect(array_pins, array_nets + ["VSS"], f"{name}_array")
    for device in block.devices.values():
        if device.name.startswith("xota."):
            block.mark(device.name, "ota_core")
        elif device.name.startswith("xcmfb."):
            block.mark(device.name, "cmfb")
        elif device.name.startswith("xc") and device.model == "cap_cmim":
            block.mark(device.name, f"{name}_array")
    array_cell = block.layout.cell(block.layout.cell_by_name(f"{name}_array"))
    array_trans = [instance.dcplx_trans for instance in block.cell.each_inst()
                   if instance.cell_index == array_cell.cell_index()][0]
    obstacles = Obstacles(block, array_cell, array_trans)

    # SWITCH COLUMNS
    # rows from the array's lower edge up, so that the virtual grounds stay short
    column_top = array_y + 4.0 + ROW * (len(rows) - 1)
    if column_top > array_top - 6.5:
        raise LayoutError(f"{name}: the switch column is taller than the array")
    ends = {}
    column_ys = {}
    rails = {}
    for frame, mirror in ((left, {}), (right, mapping)):
        ends[frame.sign], column_ys[frame.sign], rails[frame.sign] = draw_column(
            block, frame, plan, rows, switches, mirror, column_top)

    # TOP BUS
    logic = [device for device in block.devices.values() if device.model.startswith("sg13g2_")]
    logic_nets = []
    for device in logic:
        for net in device.nets:
            if net not in ("VDD", "VSS") and net not in logic_nets:
                logic_nets.append(net)
    shared_signals = [net for net in signals[2:] if mapping.get(net, net) in signals[2:] and net != mapping.get(net)]
    single_signals = [net for net in signals[2:] if net not in shared_signals]
    top_nets = []
    for net in shared_signals:
        top_nets += [net] if net not in top_nets else []
    for net in shared_signals:
        if mapping[net] not in top_nets:
            top_nets.append(mapping[net])
    top_tracks = {}
    y = array_top + 1.5
    for net in single_signals:
        top_tracks[net] = y
        top_tracks[mapping.get(net, net)] = y
        y += 0.8
    top_shields = [y]
    y += 0.8
    for net in top_nets:
        top_tracks[net] = y
        top_shields.append(y + 0.8)
        y += 1.6
    # the logic's own p and n nets share one height, side by side, so that they see alike surroundings
    inner_logic = [net for net in logic_nets if net not in phases]
    twins = {net[:-1] + "n": net for net in inner_logic if net.endswith("p") and net[:-1] + "n" in inner_logic}
    for net in phases + inner_logic:
        if net in twins:
            top_tracks[net] = top_tracks[twins[net]]
            continue
        top_tracks[net] = y
        y += TRACK_PITCH
    logic_y = y + 1.2
    stubs, logic_span, logic_rails = [], None, None
    if logic:
        stubs, logic_span, logic_rails = logic_row(block, logic, axis, logic_y)
        top = logic_rails[1] + 1.5
    else:
        top = y + 0.6
    height = top + ring_inner

    # track users by x
    users = {}

    def use(net, x):
        users.setdefault(net, []).append(x)

    # PHASE AND SIGNAL TRUNKS
    for frame, sign in ((left, 1), (right, -1)):
        mirror = {} if sign > 0 else mapping
        for net, local in plan.phases.items():
            x = frame.x(local)
            low = bottom_tracks[net] if net in bottom_tracks else column_ys[sign][-1] - 1.0
            high = top_tracks[net]
            block.box("Metal2", x - LINE / 2, low - 0.15, x + LINE / 2, high + 0.15)
            block.square("Via2", x, high, VIA)
            use(net, x)
            if net in bottom_tracks:
                block.square("Via2", x, low, VIA)
                users.setdefault(("bottom", net), []).append(x)
        for key, local in plan.signals.items():
            net = mirror.get(key, key)
            x = frame.x(local)
            row_levels = [column_ys[sign][index] + NEAR for index, (kind, instance) in enumerate(rows)
                          if kind == "tgate" and switches[instance][0] == key]
            row_levels += [column_ys[sign][index] + NEAR for index, (kind, instance) in enumerate(rows)
                           if kind == "nsw" and switches[instance][1] == key]
            if key == "VCM":
                low, high = bottom_tracks["VCM"], max(row_levels)
                block.square("Via2", x, low, VIA)
                users.setdefault(("bottom", "VCM"), []).append(x)
            elif key == output:
                continue
            else:
                low, high = min(row_levels), top_tracks[net]
                block.square("Via2", x, high, VIA)
                use(net, x)
            block.box("Metal2", x - ANALOG / 2, low - 0.2, x + ANALOG / 2, high + 0.2)

    # TAP AND SUPPLY ROWS, GAP COLUMNS, ARRAY ENTRIES
    gap_levels = {}
    sides = ((left, 1, {}, "left"), (right, -1, mapping, "right"))
    for frame, sign, mirror, edge_name in sides:
        levels = {}

        def reach(key, level):
            levels.setdefault(key, []).append(level)
            wide = ANALOG if key == ground else LINE
            frame.box("Metal3", plan.inner - 0.2, level - wide / 2, plan.risers[key] + 0.15, level + wide / 2)
            frame.square("Via3" if key == ground else "Via2", plan.risers[key], level, VIA)

        for index, lines in ends[sign].items():
            for net, level in lines:
                reach(mirror.get(net, net), level)
        tap = column_ys[sign][position + 1] + 0.5
        frame.box("Metal3", plan.signals[output] - 0.15, tap - ANALOG / 2, plan.inner, tap + ANALOG / 2)
        frame.square("Via2", plan.signals[output], tap, VIA)
        reach(output, tap)
        supply = column_ys[sign][position] + 0.5
        frame.box("Metal3", plan.vss + 0.5, supply - ANALOG / 2, plan.inner, supply + ANALOG / 2)
        frame.stack(plan.vss + 0.5, supply, "Metal1", "Metal3")
        reach("VSS", supply)

        # into the array: each net at one of its own row levels where it can, the rest clear of those
        edge = array_box.left if sign > 0 else array_box.right
        taken = [level for key in inward + [output, "VSS"] for level in levels.get(key, [])]
        # the risers start over the VDD rail, so every entry keeps clear of the rail ends' Metal3
        taken += [end + 0.25 * step for end in (rails[sign][0], rails[sign][1] - RAIL) for step in range(-2, 11)]
        for key in inward + [output, "VSS", ground] + [mapping[net] for net in crossed]:
            net = mirror.get(key, key)
            candidates = [pin for pin in array_pins[net] if abs(pin[1].center().x - edge) < array_box.width() / 2]
            if not candidates:
                raise LayoutError(f"{name}_array: no pin {net} on its {edge_name} edge")
            pin = candidates[0]
            own = levels.get(key, [])
            if key == ground:
                avoid = [level for other, ys in levels.items() if other != ground for level in ys]
                y, approach = entry(block, obstacles, net, pin, edge, own, avoid + taken, ["Metal3"])
            else:
                y, approach = entry(block, obstacles, net, pin, edge, own, taken, ["Metal3"])
            taken.append(y)
            x = frame.x(plan.risers[key])
            centre = pin[1].center().x
            block.box(approach, min(x, centre) - 0.2, y - ANALOG / 2, max(x, centre) + 0.2, y + ANALOG / 2)
            via_between(block, centre, y, approach, pin[0])
            trunk = "Metal4" if key == ground else "Metal2"
            via_between(block, x, y, trunk, approach)
            levels.setdefault(key, []).append(y)
        for key in [net for net in crossed] + [mapping[net] for net in crossed]:
            levels.setdefault(key, []).append(crossing_lines[mirror.get(key, key)])
        levels.setdefault(ground, []).append(ground_line)
        for key, ys in levels.items():
            x = frame.x(plan.risers[key])
            layer, half = ("Metal4", ANALOG / 2) if key == ground else ("Metal2", ANALOG / 2)
            block.box(layer, x - half, min(ys) - 0.2, x + half, max(ys) + 0.2)
        gap_levels[sign] = levels

    # crossing top plates, below the array
    for net, level in crossing_lines.items():
        xs = [left.x(plan.risers[net]), right.x(plan.risers[mapping[net]])]
        block.box("Metal3", min(xs) - 0.2, level - ANALOG / 2, max(xs) + 0.2, level + ANALOG / 2)
        for x in xs:
            block.square("Via2", x, level, VIA)
    for level in crossing_shields:
        xs = [frame.x(plan.risers["VSS"]) for frame in (left, right)]
        block.wire("Metal3", [(xs[0], level), (xs[1], level)], ANALOG)
        for x in xs:
            block.square("Via2", x, level, VIA)

    # VSS between the phase trunks and the signal trunks, and across the buses
    shields = [frame.x(plan.shield) for frame in (left, right)]
    for x in shields:
        block.wire("Metal2", [(x, bottom_tracks["VSS"]), (x, top_shields[-1])], ANALOG)
        for level in [bottom_tracks["VSS"]] + top_shields:
            block.square("Via2", x, level, VIA)
        users.setdefault(("bottom", "VSS"), []).append(x)
    for level in top_shields:
        block.wire("Metal3", [(shields[0], level), (shields[1], level)], ANALOG)
    for sign in (1, -1):
        for level in (rails[sign][0] + RAIL / 2, rails[sign][1] - RAIL / 2):
            for dy in (-0.5, 0.0, 0.5):
                block.square("Via1", shields[0 if sign > 0 else 1], level + dy, VIA)

    # VIRTUAL GROUNDS, with VSS on Metal4 on both sides
    for frame, sign, mirror, edge_name in sides:
        pin = pin_box(ota_pins, "INN" if sign > 0 else "INP", "ota_core")
        x, y = leave(block, pin, ota_box, 0.6)
        via_between(block, x, y, "Metal4", pin[0])
        block.wire("Metal4", [(x, y), (x, ground_line), (frame.x(plan.risers[ground]), ground_line)], ANALOG)
        outer, inner = frame.x(plan.risers[ground] - 0.8), frame.x(plan.risers[ground] + 0.8)
        top = max(gap_levels[sign][ground]) + 0.9
        block.wire("Metal4", [(outer, top), (outer, ground_line - 0.8), (x - sign * 0.6, ground_line - 0.8)], ANALOG)
        block.wire("Metal4", [(outer, top), (inner, top), (inner, shield_line), (x + sign * 0.8, shield_line)], ANALOG)
        vss = frame.x(plan.risers["VSS"])
        block.box("Metal2", vss - ANALOG / 2, shield_line - 0.2, vss + ANALOG / 2, min(gap_levels[sign]["VSS"]))
        block.stack(vss, shield_line, "Metal2", "Metal4")

    # LOAD GATES: one short wire between the two pins, just outside the OTA's edge
    loadg, loadgate = pin_box(ota_pins, "LOADG", "ota_core"), pin_box(ota_pins, "LOADGATE", "ota_core")
    if loadg[0] != loadgate[0]:
        raise LayoutError("ota_core: LOADG and LOADGATE are on different layers")
    a, b = leave(block, loadg, ota_box, 0.6), leave(block, loadgate, ota_box, 0.6)
    half = min(loadg[1].width(), loadg[1].height()) / 2
    block.wire(loadg[0], [a, (b[0], a[1]), b], 2 * half)

    # OUTPUTS
    edges = {1: 0.0, -1: width}
    ports = {}
    for frame, sign, mirror, edge_name in sides:
        net = output if sign > 0 else ota_nets["OUTN"]
        trunk = frame.x(plan.signals[output])
        pin = pin_box(ota_pins, "OUTP" if sign > 0 else "OUTN", "ota_core")
        x, y = leave(block, pin, ota_box, 0.6)
        via_between(block, x, y, "Metal3", pin[0])
        block.wire("Metal3", [(x, y), (x, output_line), (edges[sign], output_line)], ANALOG)
        block.square("Via2", trunk, output_line, VIA)
        ports[net] = ("Metal3", edges[sign], output_line, ANALOG)
        sense = pin_box(cmfb_pins, "OUTP" if sign > 0 else "OUTN", "cmfb")
        x, level = leave(block, sense, cmfb_box, 1.0)
        via_between(block, x, level, "Metal3", sense[0])
        block.wire("Metal3", [(x, level), (trunk, level)], ANALOG)
        block.square("Via2", trunk, level, VIA)
        high = max([column_ys[sign][position + 1] + 0.5] +
                   [column_ys[sign][index] + NEAR for index, (kind, instance) in enumerate(rows)
                    if kind == "tgate" and switches[instance][0] == output])
        block.box("Metal2", trunk - ANALOG / 2, min(level, output_line) - 0.2, trunk + ANALOG / 2, high + 0.2)

    # BETWEEN THE OTA AND THE CMFB
    channel = {"CMO": between + 1.4, "VBN": between + 2.2, "IB": between + 3.0}
    for pin_name, level in channel.items():
        upper = pin_box(ota_pins, pin_name, "ota_core")
        x0, y0 = leave(block, upper, ota_box, 0.6)
        via_between(block, x0, y0, "Metal2", upper[0])
        block.wire("Metal2", [(x0, y0), (x0, level)], ANALOG)
        if pin_name == "IB" or abs(pin_box(cmfb_pins, pin_name, "cmfb")[1].center().x - x0) >= 0.01:
            block.square("Via2", x0, level, VIA)
        if pin_name == "IB":
            block.wire("Metal3", [(x0, level), (0.0, level)], ANALOG)
            ports["IB"] = ("Metal3", 0.0, level, ANALOG)
            continue
        lower = pin_box(cmfb_pins, pin_name, "cmfb")
        x1, y1 = leave(block, lower, cmfb_box, 0.6)
        via_between(block, x1, y1, "Metal2", lower[0])
        if abs(x1 - x0) < 0.01:
            block.wire("Metal2", [(x0, level), (x1, y1)], ANALOG)
            continue
        block.wire("Metal3", [(x0, level), (x1, level)], ANALOG)
        block.square("Via2", x1, level, VIA)
        block.wire("Metal2", [(x1, level), (x1, y1)], ANALOG)

    # BOTTOM BUS
    for pin_name in ("P1", "P1B", "P2", "P2B", "VCM"):
        net = cmfb_nets[pin_name]
        for pin in cmfb_pins[pin_name]:
            x, y = leave(block, pin, cmfb_box, 0.6)
            via_between(block, x, y, "Metal2", pin[0])
            block.wire("Metal2", [(x, y), (x, bottom_tracks[net])], LINE)
            block.square("Via2", x, bottom_tracks[net], VIA)
            users.setdefault(("bottom", net), []).append(x)
    for net, level in bottom_tracks.items():
        xs = users[("bottom", net)]
        low = 0.0 if net == "VCM" else min(xs) - 0.2
        wide = ANALOG if net == "VCM" else LINE
        block.box("Metal3", low, level - wide / 2, max(xs) + 0.2, level + wide / 2)
    ports["VCM"] = ("Metal3", 0.0, bottom_tracks["VCM"], ANALOG)

    # TOP BUS AND LOGIC
    for net, x, y in stubs:
        block.box("Metal2", x - LINE / 2, top_tracks[net] - 0.15, x + LINE / 2, y + 0.15)
        block.square("Via2", x, top_tracks[net], VIA)
        use(net, x)
    for net, twin in twins.items():
        spans = [users.get(key, []) for key in (net, twin)]
        if not all(spans):
            raise LayoutError(f"{name}: track {net} or {twin} has no users")
        first, second = sorted(spans, key=min)
        if max(first) + 1.0 > min(second):
            raise LayoutError(f"{name}: {twin} and {net} overlap on their shared track")
    for net, level in top_tracks.items():
        xs = users.get(net, [])
        if not xs:
            raise LayoutError(f"{name}: track {net} has no users")
        low, high = min(xs) - 0.2, max(xs) + 0.2
        if net in block.ports:
            on_right = all(x > axis for x in xs)
            if on_right:
                high = width
            else:
                low = 0.0
        wide = ANALOG if net in signals or mapping.get(net) in signals else LINE
        if net in block.ports:
            ports[net] = ("Metal3", width if on_right else 0.0, level, wide)
        block.box("Metal3", low, level - wide / 2, high, level + wide / 2)

    # SUPPLIES
    for inset, layer in ((0.0, "Metal1"), (RING + 0.6, "Metal2")):
        x0, y0, x1, y1 = inset, inset, width - inset, height - inset
        for box in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
            block.box(layer, *box)
    for box in ((0.2, 0.2, width - 0.2, RING - 0.2), (0.2, height - RING + 0.2, width - 0.2, height - 0.2),
                (0.2, 0.2, RING - 0.2, height - 0.2), (width - RING + 0.2, 0.2, width - 0.2, height - 0.2)):
        block.box("Activ", *box)
        block.box("pSD", box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03)
    contacts = [RING / 2 - 0.5, RING / 2, RING / 2 + 0.5]
    for index in range(int((width - 1.0) / 1.0)):
        for y in contacts + [height - offset for offset in contacts]:
            block.square("Cont", 0.8 + index * 1.0, y, 0.16)
    for index in range(int((height - 2 * RING - 1.0) / 1.0)):
        for x in contacts + [width - offset for offset in contacts]:
            block.square("Cont", x, RING + 0.8 + index * 1.0, 0.16)
    vdd_ring = RING + 0.6 + RING / 2

    # column rails to the rings, at both ends
    for frame, sign, mirror, edge_name in sides:
        low, high = rails[sign]
        for y0 in (low, high - RAIL):
            frame.box("Metal1", -(left_outer - 0.2), y0, plan.vss + RAIL, y0 + RAIL)
            frame.box("Metal3", -(left_outer - vdd_ring) - 0.6, y0, plan.vdd + 0.55, y0 + RAIL)
            frame.box("Metal2", plan.vdd + 0.1, y0 + 0.25, plan.vdd + 0.5, y0 + RAIL - 0.25)
            for dy in (0.5, 1.0, 1.5):
                frame.square("Via1", plan.vdd + 0.3, y0 + dy, VIA)
                frame.square("Via2", plan.vdd + 0.3, y0 + dy, VIA)
                frame.square("Via2", -(left_outer - vdd_ring), y0 + dy, VIA)

    # logic supplies: VDD to the ring at both ends, VSS by its own line up to the block's VSS pin
    if logic:
        block.box("Metal1", vdd_ring - RING / 2, logic_y - RAIL + 0.22, width - vdd_ring + RING / 2, logic_y + 0.22)
        for x in (vdd_ring, width - vdd_ring):
            for dy in (0.5, 1.0, 1.5):
                block.square("Via1", x, logic_y + 0.22 - dy, VIA)
        block.box("Metal1", logic_span[0], logic_rails[1] - 0.22, logic_span[1], height - 0.2)
        vss_pin = (logic_span[0] + logic_span[1]) / 2
    else:
        vss_pin = axis
    block.stack(vss_pin, height - RING / 2, "Metal1", "Metal3")
    block.box("Metal3", vss_pin - 1.0, height - RING, vss_pin + 1.0, height)
    ports["VSS"] = ("Metal3", vss_pin, height, ANALOG)
    vdd_pin = axis - 20.0
    block.box("Metal3", vdd_pin - 1.0, height - 2 * RING - 0.6, vdd_pin + 1.0, height)
    block.square("Via2", vdd_pin, height - RING - 0.6 - RING / 2, VIA)
    ports["VDD"] = ("Metal3", vdd_pin, height, ANALOG)

    # sub-cells' rails to the rings: VSS on Metal1 to the outer ring, VDD on Metal1 to the inner one
    for pins_of, box_of in ((ota_pins, ota_box), (cmfb_pins, cmfb_box)):
        for net, reach_to in (("VSS", 0.2), ("VDD", vdd_ring)):
            for pin in pins_of[net]:
                layer, box = pin
                if abs(box.left - box_of.left) < 0.01:
                    end = reach_to
                elif abs(box.right - box_of.right) < 0.01:
                    end = width - reach_to
                else:
                    raise LayoutError(f"{net} pin at {box} is on neither side edge")
                x, y = leave(block, pin, box_of, 0.8)
                half = min(box.height(), RAIL) / 2
                block.box("Metal1", min(x, end) - 0.4, y - half, max(x, end) + 0.4, y + half)
                if net == "VSS":
                    for shield in shields:
                        if min(x, end) < shield < max(x, end):
                            block.square("Via1", shield, y, VIA)
                levels = range(METAL_ORDER.index(layer))
                for level in levels:
                    block.box(METAL_ORDER[level + 1], x - 0.3, y - half, x + 0.3, y + half)
                for index in range(int((2 * half - 0.7) / 0.5) + 1):
                    dy = index * 0.5 - (half - 0.35)
                    for level in levels:
                        block.square(VIAS_BY_LEVEL[level], x, y + dy, VIA)
                    if net == "VDD":
                        block.square("Via1", end, y + dy, VIA)

    # PORTS
    for net in block.ports:
        if net not in ports:
            raise LayoutError(f"{name}: port {net} reaches no edge")
        layer, x, y, wide = ports[net]
        if net in ("VDD", "VSS"):
            block.drawing.pin(block.cell, layer, net, x - 1.0, y - RING, x + 1.0, y)
        elif x == 0.0:
            block.drawing.pin(block.cell, layer, net, 0.0, y - wide / 2, 1.0, y + wide / 2)
        else:
            block.drawing.pin(block.cell, layer, net, x - 1.0, y - wide / 2, x, y + wide / 2)

    block.check_drawn()
    box = block.cell.dbbox()
    block.cell.transform(pya.DTrans(-box.left, -box.bottom))
    return block


def main():
    for name in ("int_bp", "int_lp"):
        block = build(name, [f"circuit/{name}.sp"] + SCHEMATICS)
        block.drawing.write(block.cell, os.path.join(OUTPUT, f"{name}.gds"))
        box = block.cell.dbbox()
        print(f"{name}: {box.width():.1f} um x {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2")


if __name__ == "__main__":
    main()
