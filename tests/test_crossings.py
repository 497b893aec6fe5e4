import pytest

from carmine import crossings

VALUES = "tests/cases/crossings_values.csv"
CHANNEL = {"name": "channel_corners", "min": -3, "max": 3, "unit": "%", "stretch": False}
NOISE = {"name": "noise_g8", "min": None, "max": 300, "unit": "uV rms", "stretch": False}


def test_values_grouped_by_row_and_corner():
    values = crossings.read_values(VALUES)
    assert values[("channel_corners", "tt")] == [0.5, -1.25]
    assert values[("noise_g8", "fast_low_supply")] == [355.0]


def test_margin_sign_and_size():
    assert crossings.margin(291.8, None, 300) == pytest.approx(8.2)
    assert crossings.margin(-3.5, -3, 3) == pytest.approx(-0.5)
    assert crossings.margin(2.0, -3, 3) == pytest.approx(1.0)


def test_worst_in_both_orders():
    assert crossings.worst([0.5, -2.5], -3, 3) == -2.5
    assert crossings.worst([-2.5, 0.5], -3, 3) == -2.5
    assert crossings.worst([280.0, 290.0], None, 300) == 290.0
    assert crossings.worst([290.0, 280.0], None, 300) == 290.0


def test_table_marks_misses_and_missing_runs():
    values = crossings.read_values(VALUES)
    lines, missed = crossings.table([CHANNEL, NOISE], values, ["tt", "slow_hot", "fast_low_supply"])
    assert "-3.5 MISSED" in lines[2]
    assert ("channel_corners", "fast_low_supply", "not run") in missed
    assert ("noise_g8", "fast_low_supply", "355") in missed
    assert ("noise_g8", "tt", "not run") in missed


def test_gain_spread_over_rows_and_corners():
    values = crossings.read_values(VALUES)
    assert crossings.gain_spread(values, ["tt", "slow_hot"]) == (-3.5, 0.5)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise_g8,fast,abc,uV,schematic\n")
    with pytest.raises(ValueError):
        crossings.read_values(path)


def test_missing_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nnoise_g8,290\n")
    with pytest.raises(ValueError):
        crossings.read_values(path)


def test_empty_results_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        crossings.read_values(path)


def test_rows_read_from_the_configuration():
    rows = crossings.read_rows([crossings.LIMITS, crossings.CONFIG])
    names = {row["name"] for row in rows}
    assert {"noise_g8", "channel_corners", "follower_a0_pixel"} <= names
    assert "offset_g8" not in names
    assert "channel_slow_hot" not in names
