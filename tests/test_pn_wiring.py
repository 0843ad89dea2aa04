import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import pn_wiring  # noqa: E402

NETLIST = """* test, extracted by Magic
.subckt test VDD VSS INP INN
X0 lip rip cap_cmim l=8.11u w=8.11u
X1 lin rin cap_cmim l=8.11u w=8.11u
X2 vgn V1P cap_cmim l=8.11u w=8.11u
X3 vgp V1N cap_cmim l=8.11u w=8.11u
Cw0 lip VSS {lip}
Cw1 lin VSS {lin}
Cw2 lip lin 1f
Cw3 vgn VSS {vgn}
Cw4 vgp VSS 3f
Cw5 INP VSS 2f
Cw6 INN VSS 2f
.ends test
"""


def figures(tmp_path, lip="4f", lin="4f", vgn="3f"):
    path = tmp_path / "test.spice"
    path.write_text(NETLIST.format(lip=lip, lin=lin, vgn=vgn))
    return {pair[0]: pair for pair in pn_wiring.pairs(pn_wiring.wiring(path.read_text()))}, path


def test_totals_count_each_capacitor_at_both_nets(tmp_path):
    found, _ = figures(tmp_path, lip="4f", lin="2f")
    net, other, p, n, difference = found["lip"]
    assert (net, other) == ("lip", "lin")
    assert p == pytest.approx(5.0)
    assert n == pytest.approx(3.0)
    assert difference == pytest.approx(100 * 2 / 4)


def test_difference_sign_follows_the_larger_side(tmp_path):
    larger_p, _ = figures(tmp_path, lip="5f", lin="2f")
    larger_n, _ = figures(tmp_path, lip="2f", lin="5f")
    assert larger_p["lip"][4] == pytest.approx(100 * 3 / 4.5)
    assert larger_n["lip"][4] == pytest.approx(-100 * 3 / 4.5)


def test_named_pair_has_its_p_side_first(tmp_path):
    found, _ = figures(tmp_path, vgn="6f")
    assert found["vgn"][:4] == ("vgn", "vgp", pytest.approx(6.0), pytest.approx(3.0))
    assert "vgp" not in found
    assert found["INP"][1] == "INN"


def test_exit_status_follows_the_limit(tmp_path):
    _, equal = figures(tmp_path)
    assert pn_wiring.main([str(equal)]) == 0
    _, unequal = figures(tmp_path, vgn="3.5f")
    assert pn_wiring.main([str(unequal)]) == 1


def test_missing_netlist_fails(tmp_path):
    assert pn_wiring.main([str(tmp_path / "none.spice")]) == 2


@pytest.mark.parametrize("bad", ["Cw9 lip VSS", "Cw9 lip VSS 2q", "Q1 a b c npn", "Cw9 lip VSS -1f"])
def test_garbled_line_fails(tmp_path, bad):
    path = tmp_path / "bad.spice"
    path.write_text(NETLIST.format(lip="1f", lin="1f", vgn="3f").replace(".ends test", bad + "\n.ends test"))
    with pytest.raises(pn_wiring.WiringError):
        pn_wiring.wiring(path.read_text())
    assert pn_wiring.main([str(path)]) == 2


def test_netlist_without_subcircuit_or_capacitance_fails():
    with pytest.raises(pn_wiring.WiringError):
        pn_wiring.wiring("Cw0 a b 1f\n")
    with pytest.raises(pn_wiring.WiringError):
        pn_wiring.wiring(".subckt t a b\nX0 a b cap_cmim w=1u l=1u\n.ends t\n")
