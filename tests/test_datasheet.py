import shutil
from pathlib import Path

import pytest

from carmine import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIGS = ["tests/cases/datasheet_channel.toml", "tests/cases/datasheet_core.toml"]
CHANNEL = CASES / "datasheet_channel_values.csv"
CORE = CASES / "datasheet_core_values.csv"
COLUMNS = ["row", "about", "limit", "min", "typical", "max", "worst", "source", "status"]


def page(tmp_path, name="datasheet_page.md"):
    out = tmp_path / "datasheet.md"
    shutil.copy(CASES / name, out)
    return out


def build(tmp_path, values=(CHANNEL, CORE), pending="datasheet_pending", name="datasheet_page.md"):
    out = page(tmp_path, name)
    datasheet.build([str(path) for path in values], "the test run", out, CONFIGS, CASES / pending, ROOT)
    return out.read_text()


def table_rows(text):
    """{row: {column: cell}} of the main table."""
    rows = {}
    for line in text.splitlines():
        cells = [item.strip() for item in line.strip().strip("|").split(" | ")]
        if line.startswith("| ") and len(cells) == len(COLUMNS) and cells[0] != "Row":
            rows[cells[0]] = dict(zip(COLUMNS, cells))
    return rows


def without_rows(path, tmp_path, *names):
    lines = [line for line in path.read_text().splitlines() if line.split(",")[0] not in names]
    short = tmp_path / "short_values.csv"
    short.write_text("\n".join(lines) + "\n")
    return short


# KNOWN ANSWERS

def test_min_typical_max_in_both_orders(tmp_path):
    rows = table_rows(build(tmp_path))
    for name in ("gain_chain_g1", "gain_chain_g8"):
        row = rows[name]
        assert (row["min"], row["typical"], row["max"]) == ("-0.4213", "0.3218", "0.9378")
        assert row["worst"] == "fast"
        assert row["limit"] == "-3 to 3 %"


def test_worst_corner_of_max_only_and_min_only_rows(tmp_path):
    rows = table_rows(build(tmp_path))
    assert rows["noise_g8"]["worst"] == "fast"
    assert rows["noise_g8"]["limit"] == "at most 300 uV rms"
    assert (rows["noise_g8"]["min"], rows["noise_g8"]["max"]) == ("181", "249.6")
    assert rows["follower_a0_pixel"]["worst"] == "slow"
    assert rows["follower_a0_pixel"]["limit"] == "at least 56 dB"
    assert rows["follower_a0_pixel"]["min"] == "63.18"


def test_three_sigma_row(tmp_path):
    row = table_rows(build(tmp_path))["offset_g8"]
    assert row["typical"] == "mean 0.4056, 3 sigma 0.6733 (24 samples)"
    assert (row["min"], row["max"]) == ("-0.2677", "1.667")
    assert row["worst"] == "fast"
    assert row["status"] == "met"


def test_sigma_over_mean_row(tmp_path):
    row = table_rows(build(tmp_path))["gain_ratio_sigma"]
    assert row["typical"] == "0.0003081 (sigma/mean of 24 samples)"
    assert row["worst"] == "slow"


def test_crossing_row_and_unmet_status(tmp_path):
    rows = table_rows(build(tmp_path))
    assert rows["follower_a0_pixel_slow_hot"]["worst"] == "slow temp=105"
    assert rows["follower_a0_pixel_slow_hot"]["typical"] == "not at tt"
    assert rows["startup_cm_slow_hot"]["status"] == "unmet"


def test_stretch_rows_last_with_their_status(tmp_path):
    rows = table_rows(build(tmp_path))
    names = list(rows)
    assert names[-2:] == ["noise_g8_stretch", "psrr_stretch"]
    assert rows["noise_g8_stretch"]["status"] == "stretch missed"
    assert rows["psrr_stretch"]["status"] == "stretch met"
    assert rows["noise_g8"]["status"] == "met"


def test_locked_rows_before_project_rows(tmp_path):
    names = list(table_rows(build(tmp_path)))
    assert names.index("logic_failures") < names.index("core_gain_g8") < names.index("follower_a0_pixel")


def test_sources(tmp_path):
    rows = table_rows(build(tmp_path))
    assert rows["gain_chain_g1"]["source"] == "extracted core"
    assert rows["noise_g8"]["source"] == "extracted core"
    assert rows["follower_a0_pixel"]["source"] == "schematic"
    assert rows["model_agreement"]["source"] == "model"
    assert rows["logic_failures"]["source"] == "RTL"
    assert rows["core_gain_g8"]["source"] == "extracted core"


def test_project_configuration_sources():
    rows, corners = datasheet.read_rows(ROOT, datasheet.CONFIGS)
    sources = {row.name: row.source for row in rows}
    assert corners >= {"tt", "slow", "fast"}
    assert sources["noise_g8"] == "extracted core"
    assert sources["channel_corners"] == "extracted core"
    assert sources["follower_a0_pixel"] == "schematic"
    assert sources["model_agreement"] == "model"
    assert sources["core_gain_g8"] == "extracted core"


def test_schematic_and_extracted_side_by_side(tmp_path):
    text = build(tmp_path, values=(CHANNEL, CORE, CASES / "datasheet_core_schematic_values.csv"))
    assert "| core_gain_g8 | -1 to 1 % | -0.2063 / -0.1622 / -0.1514 | -0.1929 / -0.1547 / -0.1543 |" in text
    assert table_rows(text)["core_gain_g8"]["min"] == "-0.1929"


def test_rounding():
    assert datasheet.number(249.62) == "249.6"
    assert datasheet.number(0.0002) == "0.0002"
    assert datasheet.number(-0.0009) == "-0.0009"
    assert datasheet.number(654.0047) == "654"
    assert datasheet.number(12345.6) == "12350"
    assert datasheet.number(9.99996) == "10"
    assert datasheet.number(0) == "0"


# PAGE

def test_prose_kept_and_run_named(tmp_path):
    text = build(tmp_path)
    assert text.startswith("# Test channel datasheet\n\nThe channel converts a pixel step at gains 1 to 8.\n")
    assert text.endswith("<!-- end of rows -->\n\n## Supply\nThe prose after the table stays as written.\n")
    assert "stale table" not in text
    assert "Figures from the test run." in text
    assert "| logic_failures | self-checking sequencer bench \\| reference model |" in text


def test_second_build_gives_the_same_page(tmp_path):
    first = build(tmp_path)
    out = tmp_path / "datasheet.md"
    datasheet.build([str(CHANNEL), str(CORE)], "the test run", out, CONFIGS, CASES / "datasheet_pending", ROOT)
    assert out.read_text() == first


@pytest.mark.parametrize("name", ["datasheet_page_no_end.md", "datasheet_page_double.md"])
def test_markers_missing_or_doubled(tmp_path, name):
    out = page(tmp_path, name)
    before = out.read_text()
    with pytest.raises(datasheet.DatasheetError, match="marker"):
        datasheet.build([str(CHANNEL), str(CORE)], "the test run", out, CONFIGS, CASES / "datasheet_pending", ROOT)
    assert out.read_text() == before


def test_markers_in_the_wrong_order(tmp_path):
    out = tmp_path / "datasheet.md"
    out.write_text(f"{datasheet.END}\n{datasheet.START}\n")
    with pytest.raises(datasheet.DatasheetError, match="before"):
        datasheet.build([str(CHANNEL), str(CORE)], "the test run", out, CONFIGS, CASES / "datasheet_pending", ROOT)


# VALUES

def test_garbled_value(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match=r"datasheet_garbled_values.csv:3: garbled value"):
        build(tmp_path, values=(CHANNEL, CASES / "datasheet_garbled_values.csv"))


def test_garbled_line(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ncore_gain_g8,tt,-0.15,%\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled line"):
        build(tmp_path, values=(CHANNEL, values))


def test_garbled_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ncore_gain_g8,nokit corner,-0.15,%,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled corner"):
        build(tmp_path, values=(CHANNEL, values))


def test_wrong_unit(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ncore_gain_g8,tt,-0.15,mV,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="unit"):
        build(tmp_path, values=(CHANNEL, values))


def test_missing_and_empty_values_files(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such values file"):
        build(tmp_path, values=(CHANNEL, tmp_path / "absent.csv"))
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(datasheet.DatasheetError, match="empty"):
        build(tmp_path, values=(CHANNEL, empty))
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        build(tmp_path, values=(CHANNEL, empty))


def test_same_netlist_in_two_files(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="layout values in both"):
        build(tmp_path, values=(CHANNEL, CORE, CORE))


def test_missing_row_that_is_pending(tmp_path):
    row = table_rows(build(tmp_path))["model_agreement"]
    assert row["status"] == "not measured"
    assert row["min"] == row["typical"] == row["max"] == ""


def test_missing_row_that_is_not_pending(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no values for model_agreement"):
        build(tmp_path, pending="datasheet_pending_other")
    short = without_rows(CHANNEL, tmp_path, "noise_g8")
    with pytest.raises(datasheet.DatasheetError, match="no values for noise_g8,"):
        build(tmp_path, values=(short, CORE))


def test_command_line_exit_codes(tmp_path, capsys):
    out = page(tmp_path)
    arguments = ["--config", CONFIGS[0], "--config", CONFIGS[1], "--pending", str(CASES / "datasheet_pending"),
                 "--root", str(ROOT), "--run", "the test run", "--out", str(out), "--values", str(CHANNEL)]
    assert datasheet.main(arguments + ["--values", str(CORE)]) == 0
    assert datasheet.main(arguments + ["--values", str(CASES / "datasheet_garbled_values.csv")]) == 1
    assert "garbled value" in capsys.readouterr().err


def test_row_whose_bench_is_not_built(tmp_path):
    row = table_rows(build(tmp_path))["flow_hold_slack"]
    assert (row["source"], row["status"]) == ("", "not measured")
    values = tmp_path / "flow_values.csv"
    values.write_text(CHANNEL.read_text() + "flow_hold_slack,tt,0.42,ns,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="its bench is in no configuration"):
        build(tmp_path, values=(values, CORE))
