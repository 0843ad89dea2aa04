import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("array_layout", ROOT / "layout" / "array.py")
array_layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(array_layout)

ArrayError = array_layout.ArrayError
PITCH_X = array_layout.PITCH_X
PITCH_Y = array_layout.PITCH_Y
LEGEND = {
    "C": ("c2", "p", True), "c": ("c2", "n", True),
    "I": ("cin", "p", True), "i": ("cin", "n", True),
    "J": ("cin", "p", False), "j": ("cin", "n", False),
    "D": (None, None, False),
}


def shifts(text, counts):
    return array_layout.offsets(array_layout.read_map(text, LEGEND), LEGEND, "c2", counts)


def test_known_offset():
    # C at (+5, +5.65) and (-5, -5.65) um, I at (-5, +5.65) um
    result = shifts("IC\nCD", {("c2", "p"): 2, ("cin", "p"): 1})
    dx, dy, distance = result[("cin", "p")]
    assert dx == pytest.approx(-PITCH_X / 2)
    assert dy == pytest.approx(PITCH_Y / 2)
    assert distance == pytest.approx((PITCH_X ** 2 + PITCH_Y ** 2) ** 0.5 / 2)


def test_shift_by_one_site():
    counts = {("c2", "p"): 2, ("cin", "p"): 1}
    base = shifts("CDC\nDID", counts)[("cin", "p")]
    right = shifts("CDC\nDDI", counts)[("cin", "p")]
    up = shifts("CIC\nDDD", counts)[("cin", "p")]
    assert base[:2] == pytest.approx((0.0, -PITCH_Y))
    assert right[0] - base[0] == pytest.approx(PITCH_X)
    assert right[1] == pytest.approx(base[1])
    assert up[1] - base[1] == pytest.approx(PITCH_Y)
    assert up[0] == pytest.approx(base[0])


def test_sides_are_measured_apart():
    result = shifts("CiIc", {("c2", "p"): 1, ("c2", "n"): 1, ("cin", "p"): 1, ("cin", "n"): 1})
    assert result[("cin", "p")][0] == pytest.approx(2 * PITCH_X)
    assert result[("cin", "n")][0] == pytest.approx(-2 * PITCH_X)


def test_reserved_sites_are_not_units():
    centroids = array_layout.centroids(array_layout.read_map("JCI", LEGEND), LEGEND)
    assert centroids[("cin", "p")] == pytest.approx((PITCH_X, 0.0, 1))
    reserved = array_layout.centroids(array_layout.read_map("JCI", LEGEND), LEGEND, in_use=False)
    assert reserved[("cin", "p")] == pytest.approx((-PITCH_X, 0.0, 1))


def test_unknown_character_fails():
    with pytest.raises(ArrayError, match="legend"):
        shifts("CX\nCI", {("c2", "p"): 2, ("cin", "p"): 1})


def test_wrong_count_fails():
    with pytest.raises(ArrayError, match="cinp: 2 units in the netlist, 1 sites"):
        shifts("CIC", {("c2", "p"): 2, ("cin", "p"): 2})
    with pytest.raises(ArrayError, match="cinn"):
        shifts("CIC", {("c2", "p"): 2, ("cin", "p"): 1, ("cin", "n"): 1})


def test_ragged_or_empty_map_fails():
    with pytest.raises(ArrayError, match="row"):
        shifts("CIC\nCC", {("c2", "p"): 4, ("cin", "p"): 1})
    with pytest.raises(ArrayError, match="empty"):
        shifts("\n", {})


def test_mirror_and_ring():
    array_layout.check_mirror(array_layout.read_map("DDDD\nDCcD\nDIiD\nDDDD", LEGEND), LEGEND)
    with pytest.raises(ArrayError, match="mirror"):
        array_layout.check_mirror(array_layout.read_map("DDDD\nDCCD\nDIiD\nDDDD", LEGEND), LEGEND)
    with pytest.raises(ArrayError, match="ring"):
        array_layout.check_mirror(array_layout.read_map("DCcD\nDIiD\nDDDD", LEGEND), LEGEND)


def test_site_without_unit_fails():
    sites = array_layout.read_map("DDDD\nDCcD\nDIiD\nDDDD", LEGEND)
    units = {("c2", "p"): ("vgn", "V1P", ["xc2p_1"]), ("c2", "n"): ("vgp", "V1N", ["xc2n_1"]),
             ("cin", "p"): ("rip", "lip", ["xcinp_1"]), ("cin", "n"): ("rin", "lin", [])}
    with pytest.raises(ArrayError, match="cinn has no unit"):
        array_layout.assign(sites, LEGEND, units)
    units[("cin", "n")] = ("rin", "lin", ["xcinn_1", "xcinn_2"])
    with pytest.raises(ArrayError, match="units of cinn have no site"):
        array_layout.assign(sites, LEGEND, units)


@pytest.mark.parametrize("cell, subcircuit, path, integrating, text, legend", array_layout.ARRAYS)
def test_drawn_maps_hold_the_netlists(cell, subcircuit, path, integrating, text, legend):
    sites = array_layout.read_map(text, legend)
    array_layout.check_mirror(sites, legend)
    units = array_layout.array_units(path, subcircuit)
    counts = {key: len(names) for key, (_, _, names) in units.items()}
    result = array_layout.offsets(sites, legend, integrating, counts)
    assert len(result) == len(units) - 2
    for (branch, side), (dx, dy, distance) in result.items():
        assert distance <= 1.0, f"{cell}: {branch}{side} {distance:.3f} um"
    placed = array_layout.assign(sites, legend, units)
    names = [name for name, _, _ in placed.values() if name]
    assert len(names) == len(set(names)) == sum(counts.values())


def test_checkerboard():
    array_layout.check_checkerboard(array_layout.read_map("DDDDD\nDCcID\nDcCiD\nDDDDD", LEGEND), LEGEND, "c2")
    with pytest.raises(ArrayError, match="both hold c2p"):
        array_layout.check_checkerboard(array_layout.read_map("DDDD\nDCcD\nDCcD\nDDDD", LEGEND), LEGEND, "c2")
    with pytest.raises(ArrayError, match="both hold c2n"):
        array_layout.check_checkerboard(array_layout.read_map("DDDDD\nDccID\nDDDDD", LEGEND), LEGEND, "c2")
    # a row that the capacitor does not fill may hold its extra unit above one of the same side
    array_layout.check_checkerboard(array_layout.read_map("DDDDD\nDCIiD\nDCcCD\nDDDDD", LEGEND), LEGEND, "c2")


def test_track_stack_mirrors_p_and_n():
    sides = {("c2", "p"): ("vgn", "V1P"), ("c2", "n"): ("vgp", "V1N"),
             ("cin", "p"): ("rip", "lip"), ("cin", "n"): ("rin", "lin"),
             ("c1", "p"): ("r1p", "l1p"), ("c1", "n"): ("r1n", "l1n")}
    twins = {"VSS": "VSS", array_layout.GAP: array_layout.GAP}
    for branch in ("c2", "cin", "c1"):
        twins.update(zip(sides[(branch, "p")], sides[(branch, "n")]))
        twins.update(zip(sides[(branch, "n")], sides[(branch, "p")]))
    for present in ({"c2"}, {"cin", "c1"}, {"c2", "cin"}):
        for spacious in (False, True):
            tracks, separator = array_layout.stack(present, ["c2", "cin", "c1"], "c2", sides, spacious)
            assert tracks[separator] == "VSS"
            below, above = tracks[1:separator], tracks[separator + 1:-1]
            assert [twins[net] for net in reversed(below)] == below
            assert [twins[net] for net in reversed(above)] == above
            assert tracks[-1] == "VSS"
            tops = {sides[(branch, side)][0] for branch in present for side in "pn"}
            bottoms = {sides[(branch, side)][1] for branch in present for side in "pn"}
            assert set(above) - {"VSS", array_layout.GAP} == tops
            assert set(below) == bottoms


def test_virtual_grounds_between_vss_tracks():
    sides = {("c2", "p"): ("vgn", "V1P"), ("c2", "n"): ("vgp", "V1N")}
    for spacious in (False, True):
        tracks, _ = array_layout.stack({"c2"}, ["c2"], "c2", sides, spacious)
        for ground in ("vgn", "vgp"):
            index = tracks.index(ground)
            below = [net for net in tracks[:index] if net][-1]
            above = [net for net in tracks[index + 1:] if net][0]
            assert below == above == "VSS"
            assert tracks[index - 1] == tracks[index + 1] == array_layout.GAP
