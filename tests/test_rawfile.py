import numpy as np
import pytest

from measure import rawfile

TEXT = """Title: * probe
Date: Thu Dec 24 08:14:08  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_r.xr1\tvoltage-density
Values:
 0\t1.0e+01
\t2.0e-09
\t-3.5e-10
 1\t1.0e+02
\t4.0e-09
\t7.0e-10
"""


def write(tmp_path, text):
    path = tmp_path / "probe.raw"
    path.write_text(text)
    return path


def test_known_values(tmp_path):
    vectors = rawfile.read(write(tmp_path, TEXT))
    assert list(vectors) == ["frequency", "onoise_spectrum", "onoise_r.xr1"]
    assert np.array_equal(vectors["frequency"], [10.0, 100.0])
    assert np.array_equal(vectors["onoise_spectrum"], [2e-9, 4e-9])
    assert np.array_equal(vectors["onoise_r.xr1"], [-3.5e-10, 7e-10])


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "none.raw")


def test_short_values_fail(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(write(tmp_path, TEXT.rsplit("\n", 2)[0] + "\n"))


def test_wrong_variable_count_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(write(tmp_path, TEXT.replace("No. Variables: 3", "No. Variables: 4")))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(write(tmp_path, TEXT.replace("4.0e-09", "4.0e-0x")))


def test_complex_plot_refused(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(write(tmp_path, TEXT.replace("Flags: real", "Flags: complex")))
