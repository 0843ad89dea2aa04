import re
import subprocess
import sys
from pathlib import Path

import pytest

from model.capacitors import INT_BP, INT_LP, cmim_capacitance, read_capacitors

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "circuit"))
import arrays  # noqa: E402

UNIT = cmim_capacitance(8.11e-6, 8.11e-6)
NETLIST = "* INT2\n.subckt int_lp a b\nxs3p a b P2 P2B VDD VSS tgate\n\n{}\n{}\n\n* WIRE LOADS\n.ends int_lp\n"


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "circuit" / "arrays.py"), *args], capture_output=True, text=True)


# COMMITTED NETLISTS

def test_committed_netlists_match_the_counts():
    result = run("--check")
    assert result.returncode == 0, result.stdout + result.stderr


def test_model_reads_the_generated_counts():
    counts = {name: units for file_arrays in arrays.ARRAYS.values() for name, _, units, _, _ in file_arrays}
    read = {name: value / UNIT for name, value in read_capacitors().items()}
    assert read == pytest.approx(counts)
    assert counts["c2"] > counts["c1"] > counts["cqa"] > 0


def test_no_array_shares_a_mismatch_draw():
    for path in (INT_BP, INT_LP):
        for line in path.read_text().splitlines():
            if "cap_cmim" in line.lower():
                assert not re.search(r"\bm\s*=", line, re.IGNORECASE), f"{path.name}: {line}"


# GENERATOR

def test_section_holds_every_unit_once():
    lines = arrays.section([("c3", "C3", 3, ("r3p", "l3p"), ("r3n", "l3n")), ("c4", "C4", 5, ("wgn", "V2P"), ("wgp", "V2N"))])
    units = [line for line in lines if not line.startswith("*")]
    assert units[:3] == [f"xc3p_{index} r3p l3p cap_cmim w=8.11u l=8.11u" for index in (1, 2, 3)]
    assert units[3:6] == [f"xc3n_{index} r3n l3n cap_cmim w=8.11u l=8.11u" for index in (1, 2, 3)]
    assert sum(line.startswith("xc4p_") for line in units) == 5
    assert sum(line.startswith("xc4n_") and " wgp V2N " in line for line in units) == 5
    assert len(units) == len(set(line.split()[0] for line in units)) == 16


def test_rewrite_keeps_the_rest(tmp_path):
    old = NETLIST.format(arrays.BEGIN, arrays.END)
    new = arrays.rewrite(old, [("c3", "C3", 2, ("r3p", "l3p"), ("r3n", "l3n"))], "int_lp.sp")
    assert new.startswith("* INT2\n.subckt int_lp a b\nxs3p a b P2 P2B VDD VSS tgate\n\n" + arrays.BEGIN)
    assert new.endswith(arrays.END + "\n\n* WIRE LOADS\n.ends int_lp\n")
    assert "xc3n_2 r3n l3n cap_cmim" in new and "xc3n_3" not in new
    assert arrays.rewrite(new, [("c3", "C3", 2, ("r3p", "l3p"), ("r3n", "l3n"))], "int_lp.sp") == new


def test_check_finds_a_stale_netlist(tmp_path):
    for name, arrays_of_file in arrays.ARRAYS.items():
        (tmp_path / name).write_text(arrays.rewrite(NETLIST.format(arrays.BEGIN, arrays.END), arrays_of_file, name))
    assert run("--check", "--folder", str(tmp_path)).returncode == 0
    stale = (tmp_path / "int_lp.sp").read_text().replace("xc4p_49 wgn V2P cap_cmim w=8.11u l=8.11u\n", "")
    (tmp_path / "int_lp.sp").write_text(stale)
    result = run("--check", "--folder", str(tmp_path))
    assert result.returncode == 1 and "int_lp.sp" in result.stdout
    assert (tmp_path / "int_lp.sp").read_text() == stale
    assert run("--folder", str(tmp_path)).returncode == 0
    assert run("--check", "--folder", str(tmp_path)).returncode == 0


@pytest.mark.parametrize("text", [
    NETLIST.format("* no markers", ""),
    NETLIST.format(arrays.END, arrays.BEGIN),
    NETLIST.format(arrays.BEGIN, arrays.BEGIN + "\n" + arrays.END),
])
def test_garbled_markers_fail(text):
    with pytest.raises(arrays.ArrayError):
        arrays.rewrite(text, [("c3", "C3", 2, ("r3p", "l3p"), ("r3n", "l3n"))], "int_lp.sp")


def test_missing_netlist_fails(tmp_path):
    result = run("--check", "--folder", str(tmp_path))
    assert result.returncode != 0 and "no such netlist" in result.stderr
