import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import reduce  # noqa: E402

HEAD = ".subckt cell A B VDD VSS\n"
TAIL = ".ends\n"


def unit(name, drain, gate, source, w="1u", ad="0.3p", as_="0.5p"):
    return (f"{name} {drain} {gate} {source} VSS sg13_lv_nmos ad={ad} pd=2u as={as_} ps=3u "
            f"w={w} l=4u pre_layout=0\n")


def transistors(text):
    return [line for line in text.splitlines() if "sg13_lv" in line]


def test_parallel_units_become_one_instance_with_their_mean_areas():
    text = HEAD + unit("X1", "A", "B", "VSS") + unit("X2", "A", "B", "VSS", ad="0.5p") + unit(
        "X3", "A", "B", "VSS", ad="0.7p") + TAIL
    out, merged, dropped = reduce.reduce(text)
    (line,) = transistors(out)
    assert "m=3" in line and "ad=5e-13" in line and merged == 2 and dropped == 0


def test_a_flipped_unit_merges_with_its_areas_swapped():
    text = HEAD + unit("X1", "A", "B", "VSS", ad="0.2p", as_="0.6p") + unit(
        "X2", "VSS", "B", "A", ad="0.6p", as_="0.2p") + TAIL
    out, merged, _ = reduce.reduce(text)
    (line,) = transistors(out)
    assert "m=2" in line and "ad=2e-13" in line and "as=6e-13" in line and merged == 1


def test_units_of_another_width_or_gate_stay_apart():
    text = HEAD + unit("X1", "A", "B", "VSS") + unit("X2", "A", "B", "VSS", w="2u") + unit(
        "X3", "A", "VDD", "VSS") + TAIL
    out, merged, _ = reduce.reduce(text)
    assert len(transistors(out)) == 3 and merged == 0


def test_shorted_dummy_capacitor_is_dropped_and_wiring_kept():
    text = HEAD + "X4 VSS VSS cap_cmim l=8u w=8u\nX5 A B cap_cmim l=8u w=8u\nC1 A VSS 1.2f\n" + TAIL
    out, _, dropped = reduce.reduce(text)
    assert dropped == 1 and "X5 A B cap_cmim" in out and "C1 A VSS 1.2f" in out and "X4" not in out


def test_transistor_with_every_terminal_on_one_rail_is_dropped_and_others_stay():
    text = (HEAD + unit("X1", "VSS", "VSS", "VSS") + unit("X2", "VSS", "VSS", "A") + unit("X3", "A", "VSS", "A")
            + TAIL)
    out, merged, dropped = reduce.reduce(text)
    names = [line.split()[0] for line in transistors(out)]
    assert dropped == 1 and names == ["X2", "X3"] and merged == 0


def test_continuation_lines_are_read():
    text = HEAD + "X1 A B VSS VSS sg13_lv_nmos ad=0.3p pd=2u\n+ as=0.5p ps=3u w=1u l=4u\n" + unit(
        "X2", "A", "B", "VSS") + TAIL
    out, merged, _ = reduce.reduce(text)
    assert merged == 1 and len(transistors(out)) == 1


def test_garbled_netlists_fail():
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(unit("X1", "A", "B", "VSS"))
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(HEAD + "X1 A B VSS VSS sg13_lv_nmos ad=0.3p\n" + TAIL)
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(HEAD + unit("X1", "A", "B", "VSS", w="1q") + TAIL)


def test_missing_file_fails(tmp_path):
    assert reduce.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_small_coupling_moves_to_vss_at_both_nets_and_large_stays():
    text = HEAD + "C1 A B 0.4f\nC2 A B 1.5f\nC3 A VSS 0.2f\n" + TAIL
    out, _, _ = reduce.reduce(text, lump=1e-15)
    assert "C1a A VSS 0.4f" in out and "C1b B VSS 0.4f" in out
    assert "C2 A B 1.5f" in out and "C3 A VSS 0.2f" in out and "C1 A B" not in out


def test_without_a_threshold_every_coupling_stays():
    out, _, _ = reduce.reduce(HEAD + "C1 A B 0.4f\n" + TAIL)
    assert "C1 A B 0.4f" in out
