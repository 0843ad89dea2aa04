import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import netlist  # noqa: E402
import wiring  # noqa: E402

SCHEMATIC = """
.subckt sw A B CK VSS
XN A CK B VSS sg13_lv_nmos w=1u l=0.3u
.ends sw
.subckt amp VDD VSS INP INN OUTP OUTN
XN OUTP INP OUTN VSS sg13_lv_nmos w=1u l=1u
.ends amp
.subckt cell VDD VSS INP INN OUTP OUTN CK
xa VDD VSS gp gn OUTP OUTN amp
xsp INP gn CK VSS sw
xsn INN gp CK VSS sw
xinvp y CK VDD VSS sg13g2_inv_1
xinvn z CK VDD VSS sg13g2_inv_1
.ends cell
"""


def extraction(*capacitors):
    return ".subckt cell VDD VSS INP INN OUTP OUTN CK\n" + "".join(
        f"C{index} {a} {b} {value}\n" for index, (a, b, value) in enumerate(capacitors)) + ".ends\n"


def pairs(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(SCHEMATIC)
    return wiring.mirror_pairs(netlist.read_subcircuits([path]), "cell")


def test_pairs_come_from_mirrored_switches_and_the_amplifier(tmp_path):
    assert pairs(tmp_path) == [("INP", "INN"), ("OUTP", "OUTN"), ("gn", "gp")]


def test_known_difference_and_its_sign(tmp_path):
    total = wiring.wiring(extraction(("gn", "VSS", "10.5f"), ("gp", "VSS", "9.5f"), ("gn", "gp", "2f"),
                                     ("INP", "VSS", "1f"), ("INN", "VSS", "1f"),
                                     ("OUTP", "VSS", "100f"), ("OUTN", "VSS", "100f")))
    rows = {(p, n): difference for p, n, _, _, difference in wiring.compare(total, pairs(tmp_path))}
    assert rows[("gn", "gp")] == pytest.approx(100 * 1.0 / 12.0)
    assert rows[("INP", "INN")] == pytest.approx(0.0)


def test_swapped_values_swap_the_sign(tmp_path):
    first = wiring.compare({"gn": 12e-15, "gp": 10e-15}, [("gn", "gp")])[0][4]
    second = wiring.compare({"gn": 10e-15, "gp": 12e-15}, [("gn", "gp")])[0][4]
    assert first == pytest.approx(-second) and first > 0


def test_main_fails_over_the_limit_and_passes_under_it(tmp_path, capsys):
    schematic = tmp_path / "cell.sp"
    schematic.write_text(SCHEMATIC)
    extracted = tmp_path / "cell.spice"
    base = [("INP", "VSS", "1f"), ("INN", "VSS", "1f"), ("OUTP", "VSS", "50f"), ("OUTN", "VSS", "50f")]
    extracted.write_text(extraction(*base, ("gn", "VSS", "20f"), ("gp", "VSS", "10f")))
    assert wiring.main(["cell", str(extracted), str(schematic)]) == 1
    assert "cell.worst_pn_pct = 66.67" in capsys.readouterr().out
    extracted.write_text(extraction(*base, ("gn", "VSS", "10.4f"), ("gp", "VSS", "10f")))
    assert wiring.main(["cell", str(extracted), str(schematic)]) == 0


def test_a_net_without_wiring_fails(tmp_path):
    with pytest.raises(wiring.WiringError):
        wiring.compare(wiring.wiring(extraction(("gn", "VSS", "1f"))), [("gn", "gp")])


@pytest.mark.parametrize("text", ["C1 a VSS 1f\n", ".subckt cell\nC1 a VSS one\n.ends\n",
                                  ".subckt cell\nC1 a VSS\n.ends\n"])
def test_garbled_netlists_fail(text):
    with pytest.raises(wiring.WiringError):
        wiring.wiring(text)


def test_missing_files_fail(tmp_path):
    schematic = tmp_path / "cell.sp"
    schematic.write_text(SCHEMATIC)
    assert wiring.main(["cell", str(tmp_path / "none.spice"), str(schematic)]) == 1
    assert wiring.main(["cell", str(schematic), str(tmp_path / "none.sp")]) == 1
