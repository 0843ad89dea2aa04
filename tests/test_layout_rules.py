import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402


def write(tmp_path, shapes, name="case.gds"):
    """shapes: (layer, datatype, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, datatype, x0, y0, x1, y1 in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x0, y0, x1, y1))
    path = tmp_path / name
    layout.write(str(path))
    return path


def tie(x, y):
    return [(1, 0, x, y, x + 1, y + 1), (14, 0, x - 0.1, y - 0.1, x + 1.1, y + 1.1), (6, 0, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def nplus(x, y, width=1.0, height=1.0):
    return [(1, 0, x, y, x + width, y + height)]


ANCHOR = [(8, 0, -50, -50, -49, -49)]     # a Metal1 scrap, so that the layout counts as drawn


def rules_hit(path):
    return sorted({violation.rule for violation in rules.check(path)})


# LU.b

def test_nplus_within_reach_of_a_tie_passes(tmp_path):
    path = write(tmp_path, ANCHOR + tie(0, 0) + nplus(17, 0))
    assert rules_hit(path) == []


def test_nplus_beyond_reach_fails(tmp_path):
    path = write(tmp_path, ANCHOR + tie(0, 0) + nplus(22, 0))
    assert rules_hit(path) == ["LU.b"]


def test_far_end_of_a_long_diffusion_counts(tmp_path):
    # the near end is 1 um from the tie, the far end 31 um
    path = write(tmp_path, ANCHOR + tie(0, 0) + nplus(2, 0, width=30))
    violations = rules.check(path)
    assert [v.rule for v in violations] == ["LU.b"]
    assert violations[0].x > 21


def test_distance_is_measured_on_the_diagonal(tmp_path):
    # 15 um across and 15 um up is 21.2 um away, though each axis alone is within 20 um
    path = write(tmp_path, ANCHOR + tie(0, 0) + nplus(16, 16, width=0.2, height=0.2))
    assert rules_hit(path) == ["LU.b"]


@pytest.mark.parametrize("order", [0, 1])
def test_the_far_one_of_two_diffusions_is_found_in_either_order(tmp_path, order):
    near, far = nplus(5, 0), nplus(40, 0)
    shapes = ANCHOR + tie(0, 0) + (near + far if order == 0 else far + near)
    violations = rules.check(write(tmp_path, shapes))
    assert len(violations) == 1 and violations[0].x > 39


def test_pplus_in_a_well_is_no_tie(tmp_path):
    well_tie = tie(0, 0) + [(31, 0, -2, -2, 3, 3)]
    path = write(tmp_path, ANCHOR + well_tie + nplus(10, 10))
    assert rules_hit(path) == ["LU.b"]


def test_uncontacted_pplus_is_no_tie(tmp_path):
    shapes = [shape for shape in tie(0, 0) if shape[0] != 6]
    path = write(tmp_path, ANCHOR + shapes + nplus(5, 0))
    assert rules_hit(path) == ["LU.b"]


def test_nplus_in_a_well_is_exempt(tmp_path):
    path = write(tmp_path, ANCHOR + tie(0, 0) + nplus(40, 0) + [(31, 0, 39, -1, 42, 2)])
    assert rules_hit(path) == []


# WIDE-METAL SPACING

def pair(layer, width, space, run, other=0.2):
    """A wide line and a thin neighbour facing it over `run`."""
    return [(layer, 0, 0, 0, run, width), (layer, 0, 0, width + space, run, width + space + other)]


@pytest.mark.parametrize("layer,width,space,expected", [
    (8, 0.40, 0.20, ["M1.wide"]),
    (8, 0.40, 0.22, []),
    (8, 0.30, 0.20, []),             # exactly 0.3 um is not wide
    (10, 0.50, 0.22, ["Mx.wide"]),
    (50, 0.50, 0.24, []),
    (67, 0.39, 0.22, []),            # exactly 0.39 um is not wide
    (67, 0.40, 0.22, ["Mx.wide"]),
])
def test_wide_line_spacing(tmp_path, layer, width, space, expected):
    path = write(tmp_path, ANCHOR + tie(-30, -30) + pair(layer, width, space, 2.0))
    assert rules_hit(path) == expected


@pytest.mark.parametrize("run,expected", [(0.9, []), (1.0, []), (1.2, ["M1.wide"])])
def test_run_must_exceed_one_um(tmp_path, run, expected):
    path = write(tmp_path, ANCHOR + tie(-30, -30) + pair(8, 0.5, 0.2, run))
    assert rules_hit(path) == expected


@pytest.mark.parametrize("order", [0, 1])
def test_wide_line_on_either_side(tmp_path, order):
    shapes = pair(30, 0.5, 0.22, 3.0)
    path = write(tmp_path, ANCHOR + tie(-30, -30) + (shapes if order == 0 else shapes[::-1]))
    assert rules_hit(path) == ["Mx.wide"]


@pytest.mark.parametrize("space,run,expected", [
    (0.50, 12.0, ["Mn.wide10"]),
    (0.60, 12.0, []),
    (0.50, 9.0, []),
])
def test_ten_micron_lines(tmp_path, space, run, expected):
    shapes = [(30, 0, 0, 0, run, 12.0), (30, 0, 0, 12.0 + space, run, 12.5 + space)]
    path = write(tmp_path, ANCHOR + tie(-30, -30) + shapes)
    assert rules_hit(path) == expected


@pytest.mark.parametrize("width,space,run,expected", [
    (6.0, 4.0, 60.0, ["TM2.wide"]),
    (6.0, 5.0, 60.0, []),
    (6.0, 4.0, 40.0, []),
    (4.0, 4.0, 60.0, []),
])
def test_top_metal_two(tmp_path, width, space, run, expected):
    shapes = [(134, 0, 0, 0, run, width), (134, 0, 0, width + space, run, width + space + 2)]
    path = write(tmp_path, ANCHOR + tie(-30, -30) + shapes)
    assert rules_hit(path) == expected


def test_thin_lines_at_least_space_pass(tmp_path):
    shapes = [(10, 0, 0, 0, 20, 0.2), (10, 0, 0, 0.41, 20, 0.61)]
    assert rules_hit(write(tmp_path, ANCHOR + tie(-30, -30) + shapes)) == []


# INPUTS

def test_missing_layout_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    with pytest.raises(rules.RuleError):
        rules.check(path)


def test_layout_without_metal_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(write(tmp_path, tie(0, 0)))


def test_main_reports_a_violation_as_failure(tmp_path, capsys):
    path = write(tmp_path, ANCHOR + tie(0, 0) + nplus(30, 0))
    assert rules.main([str(path)]) == 1
    assert "LU.b" in capsys.readouterr().out


def test_main_without_arguments_fails():
    assert rules.main([]) != 0
