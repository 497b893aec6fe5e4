import pytest

from carmine.figures import read_figures

LOG = """No. of Data Rows : 31000
pixel_step_mv = 20.25
line_error_pct = -0.5
pixel_step_mv = 50.1
out_cm_v = 0.85
line_error_pct = 1.25
"""


def test_values_in_printed_order():
    figures = read_figures(LOG, ["pixel_step_mv", "line_error_pct"])
    assert figures["pixel_step_mv"] == [20.25, 50.1]
    assert figures["line_error_pct"] == [-0.5, 1.25]


def test_sign_is_kept():
    assert read_figures("offset_mv = -1.5\n", ["offset_mv"])["offset_mv"] == [-1.5]


def test_missing_name_fails():
    with pytest.raises(ValueError, match="dark_v"):
        read_figures(LOG, ["pixel_step_mv", "dark_v"])


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        read_figures("held_shift_mv = \nheld_shift_mv = 1..2\n", ["held_shift_mv"])


def test_not_a_number_fails():
    with pytest.raises(ValueError):
        read_figures("dark_v = nan\n", ["dark_v"])
