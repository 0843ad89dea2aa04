import pytest

from benches import oscillation_ic
from model.testloop import LoopState


def test_committed_file_matches_the_model():
    assert oscillation_ic.main(["--check"]) == 0


def test_states_split_about_vcm_with_sign():
    lines = oscillation_ic.text(LoopState(0.1, -0.2, False))
    assert "v(xdut.v1p)={vdd/2+0.050000}" in lines and "v(xdut.v1n)={vdd/2-0.050000}" in lines
    assert "v(outp)={vdd/2-0.100000}" in lines and "v(outn)={vdd/2+0.100000}" in lines


def test_a_point_with_cmp_high_is_refused():
    with pytest.raises(ValueError):
        oscillation_ic.text(LoopState(0.1, -0.2, True))
