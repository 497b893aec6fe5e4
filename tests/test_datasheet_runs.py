import pytest

from carmine import datasheet_runs as runs

NOISE = {"tt": (651.0, 371.6, 257.6, 220.5), "fast": (798.3, 446.1, 298.9, 249.6)}


def write_log(spec, bench, corner, text, name="command.log"):
    folder = spec / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def whole_run(spec):
    for corner, values in NOISE.items():
        write_log(spec, "noise", corner, "".join(f"noise_g{gain}_uv = {value}\n"
                                                 for gain, value in zip(runs.GAINS, values)))
    for index, corner in enumerate(runs.CORNERS):
        errors = "".join(f"gain_error_g{gain}_pct = {0.1 * gain + index}\n" for gain in runs.GAINS)
        write_log(spec, "model", corner, errors + f"chain_error_g8_pct = {0.7 + index}\ngain_g8_delta_pp = 0.1\n")
    write_log(spec, "sequencer", "tt", "failures = 0\nunknowns = 0\n")
    write_log(spec, "gain_chain", "tt", "pixel_step_v = 0.03\n", name="run.log")
    write_log(spec, "settling", "tt", "error_mv = 0.0002\n", name="run.log")
    write_log(spec, "flow", "tt", "violations = 0\nroute_drc = 0\nantenna = 0\ndrc = 0\nmax_slew = 0\n"
                                  "max_capacitance = 0\nmax_fanout = 0\n"
                                  "setup_slack_ns = 8.3423\nhold_slack_ns = 0.1417\n")


def page(blocks=runs.BLOCKS):
    parts = ["# Datasheet", ""]
    for block in blocks:
        start, end = runs.markers(block)
        parts += [start, "STALE", end, ""]
    return "\n".join(parts)


def test_whole_page(tmp_path):
    spec = tmp_path / "spec"
    whole_run(spec)
    out = tmp_path / "datasheet.md"
    out.write_text(page())
    text = runs.build(spec, "the run of commit abc", out)
    assert "| 0 | 0001 | 1 | 0.4 V | 651.0 uV rms | 798.3 uV rms |" in text
    assert "| 3 | 1111 | 8 | 0.15 V | 220.5 uV rms | 249.6 uV rms |" in text
    assert "| fast | +2.10% | +2.20% | +2.40% | +2.80% | +2.70% | +0.100 pp |" in text
    assert "| worst hold slack, derated, max RC at slow and min RC at fast | 0.142 ns |" in text
    assert "`noise` runs of the run of commit abc." in text
    assert "STALE" not in text
    assert out.read_text() == text


def test_noise_columns_are_not_swapped(tmp_path):
    spec = tmp_path / "spec"
    whole_run(spec)
    block = runs.gains_block(spec, "run")
    line = [row for row in block.splitlines() if row.startswith("| 2 |")][0]
    assert line.index("257.6") < line.index("298.9")


def test_missing_log_fails(tmp_path):
    spec = tmp_path / "spec"
    whole_run(spec)
    (spec / "flow" / "tt" / "command.log").unlink()
    with pytest.raises(runs.RunError):
        runs.sequencer_block(spec, "run")


@pytest.mark.parametrize("text", ["failures = 0\nunknowns = 0\nunknowns = 1\n", "failures = 0\n",
                                  "failures = none\nunknowns = 0\n"])
def test_bad_sequencer_log_fails(tmp_path, text):
    spec = tmp_path / "spec"
    whole_run(spec)
    write_log(spec, "sequencer", "tt", text)
    with pytest.raises(runs.RunError):
        runs.sequencer_block(spec, "run")


def test_missing_marker_fails(tmp_path):
    spec = tmp_path / "spec"
    whole_run(spec)
    out = tmp_path / "datasheet.md"
    out.write_text(page(["gains", "model"]))
    with pytest.raises(runs.RunError):
        runs.build(spec, "run", out)
    assert "STALE" in out.read_text()


def test_curves_need_their_runs(tmp_path):
    spec = tmp_path / "spec"
    whole_run(spec)
    (spec / "settling" / "tt" / "run.log").unlink()
    (spec / "settling" / "tt").rmdir()
    with pytest.raises(runs.RunError):
        runs.curves_block(spec, "run")
