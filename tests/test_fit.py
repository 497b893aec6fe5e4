import numpy as np
import pytest

from carmine.fit import read_columns, sine_amplitude


def test_known_sine_on_a_drift():
    time = np.linspace(48.15e-6, 53.9e-6, 576)
    value = -0.6 + 1.8e-3 * np.sin(2 * np.pi * 100e3 * time + 0.7) + 40 * time
    assert sine_amplitude(time, value, 100e3) == pytest.approx(1.8e-3, rel=1e-6)


def test_amplitude_scales_and_ignores_sign():
    time = np.linspace(0, 6e-6, 300)
    small = sine_amplitude(time, 1e-3 * np.sin(2 * np.pi * 100e3 * time), 100e3)
    large = sine_amplitude(time, -2e-3 * np.sin(2 * np.pi * 100e3 * time), 100e3)
    assert large == pytest.approx(2 * small, rel=1e-9)


def test_other_frequency_is_not_taken_for_the_ripple():
    time = np.linspace(0, 50e-6, 2000)
    value = 1e-3 * np.sin(2 * np.pi * 300e3 * time)
    assert sine_amplitude(time, value, 100e3) < 1e-5


def test_too_few_points_fail():
    with pytest.raises(ValueError):
        sine_amplitude([0, 1e-6, 2e-6], [0, 1, 0], 100e3)


def test_not_a_number_fails():
    time = np.linspace(0, 6e-6, 50)
    value = np.sin(time)
    value[3] = np.nan
    with pytest.raises(ValueError):
        sine_amplitude(time, value, 100e3)


def test_wrdata_file(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0.0e+00  1.0e-01\n 1.0e-08  2.0e-01\n")
    time, value = read_columns(path)
    assert list(time) == [0.0, 1e-8]
    assert list(value) == [0.1, 0.2]


def test_garbled_wrdata_file_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0.0e+00  1.0e-01\n 1.0e-08  nonsense\n")
    with pytest.raises(ValueError):
        read_columns(path)


def test_empty_wrdata_file_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("\n")
    with pytest.raises(ValueError):
        read_columns(path)
