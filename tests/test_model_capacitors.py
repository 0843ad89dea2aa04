from pathlib import Path

import pytest

from model.capacitors import NetlistError, cmim_capacitance, read_capacitors, read_netlist, spice_number

CASES = Path(__file__).parent / "cases"
INT_BP = CASES / "capacitors_int_bp.sp"
INT_LP = CASES / "capacitors_int_lp.sp"
UNIT = 1.5e-3 * 8.11e-6 ** 2 + 40e-12 * 2 * (2 * 8.11e-6)


def test_spice_numbers():
    assert spice_number("8.11u") == pytest.approx(8.11e-6)
    assert spice_number("2MEG") == pytest.approx(2e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    assert spice_number("12") == 12
    with pytest.raises(NetlistError):
        spice_number("u8")


def test_unit_capacitance():
    assert cmim_capacitance(8.11e-6, 8.11e-6) == pytest.approx(99.956e-15, rel=1e-5)
    assert cmim_capacitance(8.11e-6, 8.11e-6, 10) == pytest.approx(10 * UNIT)
    assert cmim_capacitance(4e-6, 16e-6) == pytest.approx(1.5e-3 * 64e-12 + 40e-12 * 40e-6)


def test_sums_the_units_of_each_array():
    caps = read_capacitors(INT_BP, INT_LP)
    units = {name: value / UNIT for name, value in caps.items()}
    assert units == pytest.approx({"cin": 10, "c1": 10, "c2": 51, "cqa": 2, "cqb": 12, "c3": 10, "c4": 51})


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        read_capacitors(tmp_path / "none.sp", INT_LP)


def test_missing_instance_fails(tmp_path):
    netlist = tmp_path / "int_lp.sp"
    netlist.write_text("xc4p a b cap_cmim w=8.11u l=8.11u m=51\n")
    with pytest.raises(NetlistError, match="xc3p"):
        read_netlist(netlist, ("3", "4"))


def test_garbled_instance_fails(tmp_path):
    netlist = tmp_path / "int_lp.sp"
    netlist.write_text("xc3p a b cap_cmim w=8.11u l=eight m=10\nxc4p a b cap_cmim w=8.11u l=8.11u m=51\n")
    with pytest.raises(NetlistError):
        read_netlist(netlist, ("3", "4"))
    netlist.write_text("xc3p a b rppd w=8.11u l=8.11u m=10\nxc4p a b cap_cmim w=8.11u l=8.11u m=51\n")
    with pytest.raises(NetlistError, match="not a cap_cmim"):
        read_netlist(netlist, ("3", "4"))


def test_unit_instances_add_up(tmp_path):
    netlist = tmp_path / "int_lp.sp"
    netlist.write_text("xc3p_1 a b cap_cmim w=8.11u l=8.11u\nxc3p_2 a b cap_cmim w=8.11u l=8.11u m=2\n"
                       "xc3n a b cap_cmim w=8.11u l=8.11u m=3\nxc4p a b cap_cmim w=8.11u l=8.11u m=7\n"
                       "xc4n_1 a b cap_cmim w=8.11u l=8.11u m=7\nxc4pad a b cap_cmim w=8.11u l=8.11u m=40\n")
    caps = read_netlist(netlist, ("3", "4"))
    assert caps["3"] / UNIT == pytest.approx(3)
    assert caps["4"] / UNIT == pytest.approx(7)


def test_unequal_sides_fail(tmp_path):
    netlist = tmp_path / "int_lp.sp"
    units = "xc4p a b cap_cmim w=8.11u l=8.11u m=49\nxc4n a b cap_cmim w=8.11u l=8.11u m=49\n"
    netlist.write_text(units + "xc3p a b cap_cmim w=8.11u l=8.11u m=10\nxc3n a b cap_cmim w=8.11u l=8.11u m=9\n")
    with pytest.raises(NetlistError, match="xc3p"):
        read_netlist(netlist, ("3", "4"))
    netlist.write_text(units + "xc3p a b cap_cmim w=8.11u l=8.11u m=9\nxc3n a b cap_cmim w=8.11u l=8.11u m=10\n")
    with pytest.raises(NetlistError, match="xc3p"):
        read_netlist(netlist, ("3", "4"))


def test_missing_side_fails(tmp_path):
    netlist = tmp_path / "int_lp.sp"
    netlist.write_text("xc3p a b cap_cmim w=8.11u l=8.11u m=9\nxc4p a b cap_cmim w=8.11u l=8.11u m=49\n"
                       "xc4n a b cap_cmim w=8.11u l=8.11u m=49\n")
    with pytest.raises(NetlistError, match="xc3n"):
        read_netlist(netlist, ("3", "4"))


def test_repeated_instance_fails(tmp_path):
    netlist = tmp_path / "int_lp.sp"
    netlist.write_text("xc3p_1 a b cap_cmim w=8.11u l=8.11u\nxc3p_1 a b cap_cmim w=8.11u l=8.11u\n"
                       "xc3n a b cap_cmim w=8.11u l=8.11u m=2\nxc4p a b cap_cmim w=8.11u l=8.11u m=7\n"
                       "xc4n a b cap_cmim w=8.11u l=8.11u m=7\n")
    with pytest.raises(NetlistError, match="twice"):
        read_netlist(netlist, ("3", "4"))
