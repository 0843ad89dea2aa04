import math

import numpy as np
import pytest

from benches import noise as bench
from model import noise

FS = 128e3
FREQ = np.logspace(1, 9, 161)


def vectors(pair_density, second_stage_density, extra=None):
    # Two flat sources (V/rtHz) in two groups of configuration 1a, with their parts as ngspice lists them
    pair = np.full(FREQ.size, pair_density)
    second = np.full(FREQ.size, second_stage_density)
    data = {
        "frequency": FREQ,
        "inoise_spectrum": np.ones(FREQ.size),
        "onoise_spectrum": np.sqrt(pair ** 2 + second ** 2),
        "onoise_n.x1a.xota.xcore.xm1.nsg13_lv_nmos": pair,
        "onoise_n.x1a.xota.xcore.xm1.nsg13_lv_nmos_flicker": 0.5 * pair,
        "onoise_n.x1a.xota.xcore.xm5.nsg13_lv_pmos": second,
        "onoise_n.x1a.xota.xcore.xm5.nsg13_lv_pmos_idid": second,
    }
    data.update(extra or {})
    return data


# GROUPS

@pytest.mark.parametrize("source, configuration, group", [
    ("n.x1a.xota.xcore.xm2.nsg13_lv_nmos", "1a", "pair"),
    ("n.x1a.xota.xm3.nsg13_lv_pmos", "1a", "loads"),
    ("n.x1b.xota.xcore.xrp.nr1", "1b", "nulling"),
    ("n.x2b.xcmfb.xsa5.xmp.nsg13_lv_pmos", "2b", "cmfb"),
    ("r.xload1ai.r1", "1a", "other"),
    ("n.x1b.xota.xcore.xm1.nsg13_lv_nmos", "1a", "other"),
])
def test_group_of(source, configuration, group):
    assert bench.group_of(source, configuration) == group


def test_parts_are_left_out():
    totals = bench.device_totals(vectors(2e-9, 1e-9))
    assert sorted(totals) == ["n.x1a.xota.xcore.xm1.nsg13_lv_nmos", "n.x1a.xota.xcore.xm5.nsg13_lv_pmos"]
    assert totals["n.x1a.xota.xcore.xm1.nsg13_lv_nmos"][0] == pytest.approx(4e-18)


# KNOWN SHARES, BOTH ORDERS

@pytest.mark.parametrize("pair, second", [(1e-9, math.sqrt(3) * 1e-9), (math.sqrt(3) * 1e-9, 1e-9)])
def test_shares(pair, second):
    shares = bench.group_shares(vectors(pair, second), "1a", FS)
    for region in ("folded", "band"):
        assert shares[region]["pair"] == pytest.approx(pair ** 2 / 4e-18, rel=1e-6)
        assert shares[region]["second_stage"] == pytest.approx(second ** 2 / 4e-18, rel=1e-6)
        assert shares[region]["loads"] == 0


def test_contributor_figures():
    shares = {"ota1_p2": bench.group_shares(vectors(1e-9, math.sqrt(3) * 1e-9), "1a", FS)}
    read = noise.OutputNoise(0.0, 4e-10, 0.0, {"thermal_ota1_p2": 4e-10})
    lines = dict(line.split(" = ") for line in bench.contributor_lines(shares, read))
    assert float(lines["thermal_ota1_p2_pair_uvrms"]) == pytest.approx(10.0, rel=1e-4)
    assert float(lines["thermal_ota1_p2_second_stage_uvrms"]) == pytest.approx(math.sqrt(300), rel=1e-4)
    assert float(lines["band_ota1_p2_pair_pct"]) == pytest.approx(25, rel=1e-4)
    assert float(lines["thermal_second_stage_uvrms"]) == pytest.approx(math.sqrt(300), rel=1e-4)


# MISSING OR GARBLED INPUT

def test_sources_that_do_not_add_up_fail():
    data = vectors(1e-9, 1e-9)
    data["onoise_spectrum"] = 2 * data["onoise_spectrum"]
    with pytest.raises(bench.BenchError):
        bench.group_shares(data, "1a", FS)


def test_missing_total_fails():
    data = vectors(1e-9, 1e-9)
    del data["onoise_spectrum"]
    with pytest.raises(bench.BenchError):
        bench.group_shares(data, "1a", FS)


def test_no_sources_fail():
    data = {key: value for key, value in vectors(1e-9, 1e-9).items() if not key.startswith("onoise_n")}
    with pytest.raises(bench.BenchError):
        bench.group_shares(data, "1a", FS)
