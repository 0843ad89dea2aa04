# Run from the project root: klayout -zz -r layout/array.py (KLAYOUT_PATH must reach the kit's PCells).
import math
import os
import re
import sys

FOLDER = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FOLDER)
sys.path.insert(0, FOLDER)
import netlist  # noqa: E402

# UNIT AND PITCH
UNIT = 8.11             # cap_cmim w = l, about 100 fF
PITCH_X = 10.0          # Metal5 plates 0.69 um apart, TopMetal1 plates 2.44 um apart
PITCH_Y = 11.3          # room for the top-plate tab, its TopVia1 and Metal5 island in the row gap

# ARRAY MAPS
# One character a site, the top row first. Upper case is the p side and lower case the n side, and the n half
# is the p half mirrored about the vertical axis. The integrating units are checkerboarded, and every branch
# is spread over the rows so that its centroid lands on theirs. The outer ring is dummies. Sites marked as
# reserved belong to the programmable corner and are drawn as dummies (both plates on VSS) until its banks
# are added. A row holds at most two branches, so that its tracks fit under the plates with empty tracks
# between the top plates.
INT_BP_MAP = """
DDDDDDDDDDDDDDDDDD
DbjbfBFJFfjfbFBJBD
DcCcCcCcCcCcCcCcCD
DgiBiSiBjJbIsIbIGD
DCcCcCcCcCcCcCcCcD
DssIGiqiGgIQIgiSSD
DcCcCcCcCcCcCcCcCD
DgjgsGSCRrcsgSGJGD
DCcCcCcCcCcCcCcCcD
DGSFfSQfJjFqsFfsgD
DcCcCcCcCcCcCcCcCD
DFBfJBSJFfjsbjFbfD
DCcCcCcCcCcCcCcCcD
DIbJGIIbBbBiigjBiD
DDDDDDDDDDDDDDDDDD
"""
INT_BP_LEGEND = {
    "C": ("c2", "p", True), "c": ("c2", "n", True),       # C2, integrating
    "I": ("cin", "p", True), "i": ("cin", "n", True),     # Cin
    "F": ("c1", "p", True), "f": ("c1", "n", True),       # C1
    "Q": ("cqa", "p", True), "q": ("cqa", "n", True),     # CQa
    "B": ("cqb", "p", True), "b": ("cqb", "n", True),     # CQb
    "J": ("cin", "p", False), "j": ("cin", "n", False),   # reserved, Cin bank
    "G": ("c1", "p", False), "g": ("c1", "n", False),     # reserved, C1 bank
    "R": ("cqa", "p", False), "r": ("cqa", "n", False),   # reserved, CQa bank
    "S": ("cqb", "p", False), "s": ("cqb", "n", False),   # reserved, CQb bank
    "D": (None, None, False),                             # dummy ring
}

INT_LP_MAP = """
DDDDDDDDDDDDDD
DCcCcCcCcCcCcD
DcCcCcCcCcCcCD
DjiIjIiIiJiIJD
DcCcCcCcCcCcCD
DCcCcCcCcCcCcD
DJIJjCjJcJjijD
DCcCcCcCcCcCcD
DcCcCcCcCcCcCD
DiIJijiIJIjiID
DcCcCcCcCcCcCD
DCcCcCcCcCcCcD
DDDDDDDDDDDDDD
"""
INT_LP_LEGEND = {
    "C": ("c4", "p", True), "c": ("c4", "n", True),       # C4, integrating
    "I": ("c3", "p", True), "i": ("c3", "n", True),       # C3
    "J": ("c3", "p", False), "j": ("c3", "n", False),     # reserved, C3 bank
    "D": (None, None, False),                             # dummy ring
}

ARRAYS = [
    # cell, integrator, its netlist, integrating capacitor, map, legend
    ("int_bp_array", "int_bp", "circuit/int_bp.sp", "c2", INT_BP_MAP, INT_BP_LEGEND),
    ("int_lp_array", "int_lp", "circuit/int_lp.sp", "c4", INT_LP_MAP, INT_LP_LEGEND),
]

UNIT_NAME = re.compile(r"^x(c\w+?)([pn])_(\d+)$")


class ArrayError(RuntimeError):
    pass


# MAP AND CENTROIDS
def read_map(text, legend):
    """Sites of a map as {(column, row): character}, row 0 at the bottom."""
    rows = [line.strip() for line in text.strip().splitlines()]
    if not rows or not rows[0]:
        raise ArrayError("empty map")
    width = len(rows[0])
    sites = {}
    for number, line in enumerate(reversed(rows)):
        if len(line) != width:
            raise ArrayError(f"map row {len(rows) - number} has {len(line)} sites, the first has {width}")
        for column, character in enumerate(line):
            if character not in legend:
                raise ArrayError(f"map site ({column}, {number}) holds {character!r}, which the legend lacks")
            sites[(column, number)] = character
    return sites


def size(sites):
    return max(c for c, _ in sites) + 1, max(r for _, r in sites) + 1


def site_centre(sites, column, row):
    """Site position against the array's centre, um."""
    columns, rows = size(sites)
    return (column - (columns - 1) / 2) * PITCH_X, (row - (rows - 1) / 2) * PITCH_Y


def centroids(sites, legend, in_use=True):
    """{(branch, side): (x, y, units)} of the units in use (or of the reserved ones), um from the centre."""
    sums = {}
    for (column, row), character in sites.items():
        branch, side, used = legend[character]
        if branch is None or used != in_use:
            continue
        x, y = site_centre(sites, column, row)
        total = sums.setdefault((branch, side), [0.0, 0.0, 0])
        total[0] += x
        total[1] += y
        total[2] += 1
    return {key: (x / count, y / count, count) for key, (x, y, count) in sums.items()}


def offsets(sites, legend, integrating, counts):
    """Each branch's centroid against its side's integrating capacitor, {(branch, side): (dx, dy, distance)}.

    counts is {(branch, side): units} from the netlist; a map that holds another number fails."""
    found = centroids(sites, legend)
    for key in sorted(set(found) | set(counts)):
        drawn = found.get(key, (0, 0, 0))[2]
        if drawn != counts.get(key, 0):
            raise ArrayError(f"{key[0]}{key[1]}: {counts.get(key, 0)} units in the netlist, {drawn} sites in the map")
    result = {}
    for (branch, side), (x, y, _) in found.items():
        if branch == integrating:
            continue
        if (integrating, side) not in found:
            raise ArrayError(f"the map has no {integrating}{side}")
        x0, y0, _ = found[(integrating, side)]
        result[(branch, side)] = (x - x0, y - y0, math.hypot(x - x0, y - y0))
    return result


def check_mirror(sites, legend):
    """The n half is the p half mirrored, and the outer ring is dummies."""
    columns, rows = size(sites)
    if columns % 2:
        raise ArrayError(f"{columns} columns; the p and n halves need an even number")
    for (column, row), character in sites.items():
        branch, side, used = legend[character]
        edge = column in (0, columns - 1) or row in (0, rows - 1)
        if edge and branch is not None:
            raise ArrayError(f"site ({column}, {row}) of the dummy ring holds {character!r}")
        twin = legend[sites[(columns - 1 - column, row)]]
        if branch is None:
            if twin[0] is not None:
                raise ArrayError(f"site ({column}, {row}) is a dummy and its mirror is not")
        elif twin[0] != branch or twin[2] != used or twin[1] == side:
            raise ArrayError(f"site ({column}, {row}) holds {character!r}, its mirror is not the other side's twin")


def check_checkerboard(sites, legend, integrating):
    """Units of the integrating capacitor side by side are of opposite sides, and so are those one above the
    other in two rows that it fills."""
    columns, rows = size(sites)
    full = {row for row in range(rows)
            if all(legend[sites[(column, row)]][0] == integrating for column in range(1, columns - 1))}
    for (column, row), character in sites.items():
        branch, side, _ = legend[character]
        if branch != integrating:
            continue
        neighbours = [(column + 1, row)] + ([(column, row + 1)] if {row, row + 1} <= full else [])
        for neighbour in neighbours:
            other = legend[sites[neighbour]]
            if other[0] == integrating and other[1] == side:
                raise ArrayError(f"sites ({column}, {row}) and {neighbour} both hold {integrating}{side}")


# NETLIST
def array_units(path, subcircuit):
    """Units of an integrator's arrays, {(branch, side): (top, bottom, [names in index order])}."""
    devices = netlist.flatten(netlist.read_subcircuits([os.path.join(ROOT, path)]), subcircuit)
    groups = {}
    for device in devices:
        if device.model != "cap_cmim" or "." in device.name or not device.name.startswith("xc"):
            continue
        match = UNIT_NAME.match(device.name)
        if not match:
            raise ArrayError(f"{path}: unit {device.name} is not named xBRANCHSIDE_N")
        if abs(device.um("w") - UNIT) > 1e-6 or abs(device.um("l") - UNIT) > 1e-6:
            raise ArrayError(f"{path}: {device.name} is not a {UNIT} um unit")
        branch, side, index = match.group(1), match.group(2), int(match.group(3))
        top, bottom = device.nets
        group = groups.setdefault((branch, side), (top, bottom, []))
        if (top, bottom) != group[:2]:
            raise ArrayError(f"{path}: {device.name} joins {top}/{bottom}, its branch {group[0]}/{group[1]}")
        group[2].append((index, device.name))
    if not groups:
        raise ArrayError(f"{path}: no array units")
    return {key: (top, bottom, [name for _, name in sorted(units)]) for key, (top, bottom, units) in groups.items()}


def assign(sites, legend, units):
    """Unit name, top net and bottom net of every site. p sites are taken left to right from the top row
    down, and n sites in the mirrored order, so that unit k of the p side is the mirror of unit k of the n side."""
    columns, rows = size(sites)
    queues = {key: list(names) for key, (_, _, names) in units.items()}
    placed = {}
    for row in reversed(range(rows)):
        for step in range(columns):
            for side, column in (("p", step), ("n", columns - 1 - step)):
                branch, site_side, used = legend[sites[(column, row)]]
                if branch is None or not used or site_side != side:
                    continue
                queue = queues.get((branch, side))
                if not queue:
                    raise ArrayError(f"site ({column}, {row}) of {branch}{side} has no unit in the netlist")
                top, bottom, _ = units[(branch, side)]
                placed[(column, row)] = (queue.pop(0), top, bottom)
    for (branch, side), queue in queues.items():
        if queue:
            raise ArrayError(f"{len(queue)} units of {branch}{side} have no site ({queue[0]} first)")
    for site, character in sites.items():
        if site not in placed:
            placed[site] = (None, "VSS", "VSS")
    return placed


# UNIT DRAWING (um, from the MIM's lower-left corner, for a unit of the left half; the right half is mirrored)
TAB = (0.275, 7.0, 1.915, 9.935)    # TopMetal1 from the top plate into the row gap, 1.64 um from the next row's
TOPVIA_CENTRE = (1.095, 9.305)      # 0.42 inside the tab, its island 0.285 above the plate
TOPVIA = 0.42
VIA = 0.19                          # Via1 to Via4
ISLAND = 0.62                       # Metal5 around TopVia1 (0.1 enclosure)
DROP_X = 7.0                        # bottom plate: Via4 and Via3 stacked onto its track
DROP_PAD = (0.26, 0.6)              # Metal4 between the stacked vias, above its least area
PLATE_EDGE = 0.6                    # the kit's Metal5 bottom plate beyond the MIM

# BUSES
TRACK = 0.20            # Metal3 tracks under each row, one a net
TRACK_PITCH = 0.42
STRIP = 0.20            # Metal4 from the island down to the VSS track between the plate groups
TRUNK = 0.30            # Metal2 trunks along the side edges, one a net
SHIELD = 0.60           # VSS trunks between trunk groups
RAIL = 2.00             # outer VSS rail
TRUNK_SPACE = 0.30      # beside a 0.6 or 2 um trunk the wide-metal space of 0.24 applies
QUIET_SPACE = 0.60      # beside the trunks of the virtual grounds and the top plates
VIA_END = 0.145         # metal beyond a via's centre: half the via and the 0.05 endcap
RAIL_VIA_PITCH = 1.0
GAP = ""                # an empty track
STACK = 20              # tracks under a plate, 0.56 um inside its edges


def stack(present, order, integrating, sides, spacious):
    """Tracks of one row from the bottom, and the index of the VSS track between bottom and top plates.

    Bottom plates below and top plates above, each group ordered p then n mirrored, so that every p track has
    its n twin's neighbours. The top plates join the virtual grounds while they integrate, so an empty track
    separates two top-plate tracks and each virtual ground from the VSS tracks on its sides. A spacious stack
    also keeps one between a top plate and VSS, and two beside a virtual ground."""
    others = [branch for branch in order if branch != integrating and branch in present]
    bottoms = [branch for branch in order if branch in present]
    below = ["VSS"] + [sides[(b, "p")][1] for b in bottoms] + [sides[(b, "n")][1] for b in reversed(bottoms)]
    above = [sides[(b, "p")][0] for b in others]
    if integrating in present:
        above += ["VSS", sides[(integrating, "p")][0], "VSS", sides[(integrating, "n")][0], "VSS"]
    above += [sides[(b, "n")][0] for b in reversed(others)] + ["VSS"]
    if below == ["VSS"]:
        below = []
    while above and above[0] == "VSS":
        above.pop(0)
    above = [net for index, net in enumerate(above) if not (net == "VSS" and index and above[index - 1] == "VSS")]
    grounds = (sides[(integrating, "p")][0], sides[(integrating, "n")][0])
    tracks = below + ["VSS"]
    for net in above:
        previous = tracks[-1]
        quiet = net in grounds or previous in grounds
        if spacious or quiet or "VSS" not in (net, previous):
            tracks.append(GAP)
        if spacious and quiet:
            tracks.append(GAP)
        tracks.append(net)
    return tracks, len(below)


def row_stacks(sites, legend, order, integrating, sides):
    """Track stack of every row. All rows share the VSS track between the plate groups, so that every unit's
    top-plate strip is the same; a row is spacious where that still fits under the plates."""
    columns, rows = size(sites)
    present = {row: set() for row in range(rows)}
    for (column, row), character in sites.items():
        branch, _, used = legend[character]
        if branch is not None and used:
            present[row].add(branch)
    plain = {row: stack(present[row], order, integrating, sides, False) for row in range(rows)}
    below = max(separator for _, separator in plain.values())
    result = {}
    for row in range(rows):
        tracks, separator = stack(present[row], order, integrating, sides, True)
        if below + len(tracks) - separator > STACK:
            tracks, separator = plain[row]
        if below + len(tracks) - separator > STACK:
            raise ArrayError(f"row {row} needs {below + len(tracks) - separator} tracks, {STACK} fit under a plate")
        result[row] = (tracks, separator)
    return result


def trunk_order(order, integrating, sides, side):
    """Trunks of one side edge from the array outwards, (net, width, space to the next one)."""
    others = [branch for branch in order if branch != integrating]
    trunks = [("VSS", SHIELD, QUIET_SPACE), (sides[(integrating, side)][0], TRUNK, QUIET_SPACE),
              ("VSS", SHIELD, QUIET_SPACE)]
    trunks += [(sides[(b, side)][0], TRUNK, QUIET_SPACE) for b in others] + [("VSS", SHIELD, TRUNK_SPACE)]
    trunks += [(sides[(b, side)][1], TRUNK, TRUNK_SPACE) for b in [integrating] + others]
    return trunks + [("VSS", RAIL, 0.0)]


def draw_array(drawing, cell_name, subcircuit, path, integrating, text, legend):
    import pya

    sites = read_map(text, legend)
    check_mirror(sites, legend)
    check_checkerboard(sites, legend, integrating)
    units = array_units(path, subcircuit)
    for key in units:
        if not any(entry[:2] == key for entry in legend.values()):
            raise ArrayError(f"{path}: {key[0]}{key[1]} has no character in the legend")
    counts = {key: len(names) for key, (_, _, names) in units.items()}
    shifts = offsets(sites, legend, integrating, counts)
    placed = assign(sites, legend, units)
    sides = {key: (top, bottom) for key, (top, bottom, _) in units.items()}
    order = []
    for branch, _ in units:
        if branch not in order:
            order.append(branch)
    if order[0] != integrating:
        raise ArrayError(f"{path}: the first units are not {integrating}")
    columns, rows = size(sites)
    half = columns // 2
    cell = drawing.layout.create_cell(cell_name)

    def local(column, x):
        return x if column < half else UNIT - x

    # TRACK STACKS
    stacks = row_stacks(sites, legend, order, integrating, sides)
    below = max(separator for _, separator in stacks.values())
    above = max(len(tracks) - 1 - separator for tracks, separator in stacks.values())
    separator_y = UNIT / 2 + (below - above) * TRACK_PITCH / 2

    def track_y(row, net, part):
        tracks, separator = stacks[row]
        indices = [index for index, name in enumerate(tracks) if name == net]
        if part == "bottom":
            indices = [index for index in indices if index <= separator]
        else:
            indices = [index for index in indices if index >= separator]
        if net == "VSS":
            indices = [separator]
        if len(indices) != 1:
            raise ArrayError(f"{cell_name}: row {row} has {len(indices)} tracks for {net}")
        return row * PITCH_Y + separator_y + (indices[0] - separator) * TRACK_PITCH

    # UNITS
    reach = {}
    for (column, row), (_, top, bottom) in sorted(placed.items()):
        x0, y0 = column * PITCH_X, row * PITCH_Y
        drawing.pcell(cell, "cmim", {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"}, x0, y0)
        left, right = sorted((x0 + local(column, TAB[0]), x0 + local(column, TAB[2])))
        drawing.box(cell, "TopMetal1", left, y0 + TAB[1], right, y0 + TAB[3])
        via_x, via_y = x0 + local(column, TOPVIA_CENTRE[0]), y0 + TOPVIA_CENTRE[1]
        drawing.square(cell, "TopVia1", via_x, via_y, TOPVIA)
        drawing.square(cell, "Metal5", via_x, via_y, ISLAND)
        drawing.square(cell, "Via4", via_x, via_y, VIA)
        bottom_end = y0 + separator_y - VIA_END
        drawing.box(cell, "Metal4", via_x - STRIP / 2, bottom_end, via_x + STRIP / 2, via_y + VIA_END)
        top_track = track_y(row, top, "top")
        drawing.square(cell, "Via3", via_x, top_track, VIA)
        drop_x = x0 + local(column, DROP_X)
        drop_y = track_y(row, bottom, "bottom")
        drawing.box(cell, "Metal4", drop_x - DROP_PAD[0] / 2, drop_y - DROP_PAD[1] / 2,
                    drop_x + DROP_PAD[0] / 2, drop_y + DROP_PAD[1] / 2)
        drawing.square(cell, "Via4", drop_x, drop_y, VIA)
        drawing.square(cell, "Via3", drop_x, drop_y, VIA)
        for net, x in ((top, via_x), (bottom, drop_x)):
            span = reach.setdefault((row, net), [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)

    # TRUNKS
    axis = ((columns - 1) * PITCH_X + UNIT) / 2
    trunks = []
    twins = {"VSS": "VSS"}
    for branch in order:
        twins.update(zip(sides[(branch, "p")], sides[(branch, "n")]))
    # under the dummy ring's outer column and beyond it
    x = UNIT + PLATE_EDGE
    for net, width, space in trunk_order(order, integrating, sides, "p"):
        trunks.append((net, x - width, x))
        x -= width + space
    trunks += [(twins[net], 2 * axis - right, 2 * axis - left) for net, left, right in trunks]
    centres = {}
    for net, left, right in trunks:
        centres.setdefault(net, []).append((left + right) / 2)

    # TRACKS
    for row, (tracks, separator) in stacks.items():
        for index, net in enumerate(tracks):
            y = row * PITCH_Y + separator_y + (index - separator) * TRACK_PITCH
            if net == GAP:
                continue
            taps = centres[net]
            span = reach.get((row, net), [])
            if net != "VSS" and not span:
                raise ArrayError(f"{cell_name}: track {net} of row {row} serves no unit")
            start, stop = min(taps + span), max(taps + span)
            drawing.box(cell, "Metal3", start - VIA_END, y - TRACK / 2, stop + VIA_END, y + TRACK / 2)
            for tap in taps:
                drawing.square(cell, "Via2", tap, y, VIA)

    # EDGES AND PINS
    bottom_y = -PLATE_EDGE
    top_y = (rows - 1) * PITCH_Y + TAB[3]
    for net, left, right in trunks:
        drawing.pin(cell, "Metal2", net, left, bottom_y, right, top_y)
        if right - left >= RAIL:
            drawing.box(cell, "Metal1", left, bottom_y, right, top_y)
            count = int((top_y - bottom_y) / RAIL_VIA_PITCH)
            for step in range(count):
                drawing.square(cell, "Via1", (left + right) / 2, bottom_y + (step + 0.5) * RAIL_VIA_PITCH, VIA)

    box = cell.dbbox()
    cell.transform(pya.DTrans(-box.left, -box.bottom))
    return cell, shifts, box


def static_units(layout, cell):
    """The kit's PCell variants as plain cells named after the array. Written under the PCell's own name they
    would clash with another cell's variants when an integrator reads several of our files into one layout."""
    static = {}
    for instance in list(cell.each_inst()):
        index = instance.cell_index
        if index not in static:
            static[index] = layout.convert_cell_to_static(index)
            layout.rename_cell(static[index], f"{cell.name}_{layout.cell(index).basic_name()}_{len(static)}")
        instance.cell_index = static[index]
    if any(layout.cell(index).is_proxy() for index in cell.called_cells()):
        raise ArrayError(f"{cell.name}: a kit cell is still a library proxy")


def main():
    import draw

    for cell_name, subcircuit, path, integrating, text, legend in ARRAYS:
        drawing = draw.Drawing()
        cell, shifts, box = draw_array(drawing, cell_name, subcircuit, path, integrating, text, legend)
        static_units(drawing.layout, cell)
        drawing.write(cell, os.path.join(draw.OUTPUT, f"{cell_name}.gds"))
        print(f"{cell_name}: pitch {PITCH_X:g} x {PITCH_Y:g} um, {box.width():.2f} x {box.height():.2f} um")
        for (branch, side), (dx, dy, distance) in sorted(shifts.items()):
            print(f"{cell_name}: {branch}{side} centroid from {integrating}{side}: "
                  f"x {round(dx, 3) + 0:+.3f} um, y {round(dy, 3) + 0:+.3f} um, {distance:.3f} um")

        # the reserved sites, for the programmable corner's banks
        sites = read_map(text, legend)
        used = centroids(sites, legend)
        for (branch, side), (x, y, count) in sorted(centroids(sites, legend, in_use=False).items()):
            x0, y0, _ = used[(integrating, side)]
            print(f"{cell_name}: {count} reserved sites of {branch}{side}, centroid from {integrating}{side}: "
                  f"x {round(x - x0, 3) + 0:+.3f} um, y {round(y - y0, 3) + 0:+.3f} um")


if __name__ == "__main__":
    try:
        main()
    except (ArrayError, netlist.NetlistError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
