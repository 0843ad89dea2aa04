import pytest

from model.integrator import integrator_error


@pytest.mark.parametrize("f_over_fs, magnitude_pct, phase_deg", [(1 / 12, 1.1, -15.0), (1 / 32, 0.16, -5.6)])
def test_forward_euler_errors(f_over_fs, magnitude_pct, phase_deg):
    magnitude, phase = integrator_error("ddi", f_over_fs)
    assert 100 * magnitude == pytest.approx(magnitude_pct, abs=0.05 * magnitude_pct)
    assert phase == pytest.approx(phase_deg, abs=0.05)


@pytest.mark.parametrize("f_over_fs", [1 / 12, 1 / 32])
def test_ldi_has_no_phase_error(f_over_fs):
    magnitude, phase = integrator_error("ldi", f_over_fs)
    assert phase == pytest.approx(0.0, abs=1e-9)
    assert magnitude == pytest.approx(integrator_error("ddi", f_over_fs)[0])


def test_unknown_kind_fails():
    with pytest.raises(KeyError):
        integrator_error("bilinear", 0.1)
