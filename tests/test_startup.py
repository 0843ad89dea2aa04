import numpy as np
import pytest

from measure import startup


def record(path, settle_v1, settle_v2, end=300e-6):
    time = np.arange(0, end, 0.1e-6)
    vdd = np.clip((time - 5e-6) / 20e-6, 0, 1) * 1.2
    vcm = vdd / 2
    v1 = np.where(time < settle_v1, 0.1, 0.002)
    v2 = np.where(time < settle_v2, -0.1, -0.003)
    columns = {"v(vdd)": vdd, "v(vcm)": vcm, "v(outp)": vcm + v2 + 0.05, "v(outn)": vcm + v2 - 0.05,
               "v(xdut.v1p)": vcm + v1, "v(xdut.v1n)": vcm + v1}
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(["time", *columns]) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))


@pytest.mark.parametrize("v1, v2", [(60e-6, 120e-6), (120e-6, 60e-6)])
def test_settle_takes_the_later_stage_in_either_order(tmp_path, v1, v2):
    path = tmp_path / "startup.txt"
    record(path, v1, v2)
    figures = startup.measure(startup.wrdata.read(path))
    assert figures["settle_us"] == pytest.approx(115, abs=4)
    assert figures["v1_cm_error_mv"] == pytest.approx(2, abs=0.01)
    assert figures["v2_cm_error_mv"] == pytest.approx(-3, abs=0.01)


def test_error_of_opposite_sign_counts(tmp_path):
    path = tmp_path / "startup.txt"
    record(path, 200e-6, 10e-6)
    assert startup.measure(startup.wrdata.read(path))["settle_us"] == pytest.approx(195, abs=4)


def test_never_settling_fails(tmp_path):
    path = tmp_path / "startup.txt"
    record(path, 400e-6, 10e-6)
    assert startup.main([str(path)]) == 1


def test_missing_and_garbled_fail(tmp_path):
    assert startup.main([str(tmp_path / "absent.txt")]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vdd)\n0 x\n")
    assert startup.main([str(garbled)]) == 1
