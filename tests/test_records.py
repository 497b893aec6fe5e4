import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from carmine import model, records
from carmine.records import RecordError

CASES = Path(__file__).parent / "cases"
RUNS = CASES / "records_runs"


PIXEL_LOG = "".join(f"pix_level_v = {level:.6f}\nc_pix_ff = {20 + 5 * (1.2 - level):.6f}\n"
                    for level in records.PIXEL_LEVELS)
MODEL_NOISE = "".join(f"noise_g{gain}_uv = {value:.2f}\n" for gain, value in ((1, 850), (2, 450), (4, 290), (8, 210)))


@pytest.fixture
def runs(tmp_path):
    copy = tmp_path / "runs"
    shutil.copytree(RUNS, copy)
    (copy / "spec" / "pixel_cap" / "tt" / "run.log").write_text(PIXEL_LOG)
    shutil.copytree(copy / "spec" / "model_blocks" / "tt", copy / "spec" / "model_noise" / "tt")
    log = copy / "spec" / "model_noise" / "tt" / "command.log"
    log.write_text(log.read_text() + MODEL_NOISE)
    return copy


@pytest.fixture
def on_commit(monkeypatch):
    monkeypatch.setattr(records, "tree_state", lambda: "abc1234")


def record_folder(tmp_path, runs, samples=3, name="record", **more):
    folder = tmp_path / name
    folder.mkdir()
    shutil.move(runs, folder / "runs")
    state = {"target": name, "commit": "abc1234", "calls": [{"command": "signoff sim x", "seconds": 60}], **more}
    if samples is not None:
        state["samples"] = samples
    (folder / "run.json").write_text(json.dumps(state))
    return folder


# TREE

def git(folder, *arguments):
    subprocess.run(["git", "-C", str(folder), *arguments], check=True, capture_output=True)


@pytest.fixture
def repository(tmp_path, monkeypatch):
    folder = tmp_path / "tree"
    folder.mkdir()
    git(folder, "init", "-q")
    (folder / ".gitignore").write_text("build/\n")
    (folder / "model.py").write_text("GAINS = (1, 2, 4, 8)\n")
    git(folder, "add", "-A")
    git(folder, "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "first")
    monkeypatch.chdir(folder)
    return folder


def test_clean_tree_is_named_by_its_commit(repository):
    (repository / "build").mkdir()
    (repository / "build" / "run.json").write_text("{}")
    commit = records.tree_state()
    assert len(commit) == 40 and int(commit, 16) >= 0


@pytest.mark.parametrize("change", ["edited", "untracked", "another page"])
def test_tree_with_uncommitted_changes_is_refused(repository, change):
    if change == "edited":
        (repository / "model.py").write_text("GAINS = (1, 2, 4)\n")
    elif change == "untracked":
        (repository / "noise.py").write_text("")
    else:
        (repository / "doc").mkdir()
        (repository / "doc" / "datasheet.md").write_text("# Datasheet\n")
    with pytest.raises(RecordError, match="uncommitted"):
        records.tree_state()


def test_record_pages_written_on_the_commit_are_no_change(repository):
    commit = records.tree_state()
    (repository / "doc").mkdir()
    for page in ("fpn.md", "fpn.png", "linearity.md", "ptc.png"):
        (repository / "doc" / page).write_text("written by a record\n")
    assert records.tree_state() == commit


def test_record_written_on_another_commit_fails(tmp_path, runs, monkeypatch):
    monkeypatch.setattr(records, "tree_state", lambda: "def5678")
    folder = record_folder(tmp_path, runs, samples=None)
    with pytest.raises(RecordError, match="abc1234"):
        records.write_linearity(folder, tmp_path)


# STATISTICS

def test_sigma_is_the_sample_deviation():
    assert records.sigma([0.4, 0.6, 0.8]) == pytest.approx(0.2, rel=1e-9)
    assert records.sigma([1.0, 1.0, 1.3]) == pytest.approx(0.1 * math.sqrt(3), rel=1e-9)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")]])
def test_sigma_refuses_too_few_or_bad_values(values):
    with pytest.raises(RecordError):
        records.sigma(values)


@pytest.mark.parametrize("values, worst", [([0.1, -0.3, 0.2], -0.3), ([0.2, -0.3, 0.1], -0.3),
                                           ([-0.1, 0.3, -0.2], 0.3), ([0.3, -0.1, -0.2], 0.3)])
def test_worst_abs_keeps_the_sign_in_either_order(values, worst):
    assert records.worst_abs(values) == worst


def test_worst_abs_of_nothing_fails():
    with pytest.raises(RecordError):
        records.worst_abs([])


def test_fpn_table_known_answer():
    table = records.fpn_table({1: 0.2, 2: 0.2, 4: 0.2, 8: 0.2}, 200e-6)
    assert table[1]["dark"][0] == pytest.approx(200e-6, rel=1e-9)
    assert table[1]["full"][0] == pytest.approx(math.sqrt(200e-6 ** 2 + (0.4 * 0.002) ** 2), rel=1e-9)
    assert table[8]["half"][0] == pytest.approx(math.sqrt(200e-6 ** 2 + (0.075 * 0.002) ** 2), rel=1e-9)
    assert table[8]["half"][1] == pytest.approx(table[8]["half"][0] / 0.15 * 100, rel=1e-9)


def test_swing_capacitance_is_the_mean_over_each_swing():
    levels = [1.2, 1.1, 1.0, 0.9, 0.8]
    capacitances = [(20 + 5 * (1.2 - level)) * 1e-15 for level in levels]
    assert records.swing_capacitance(levels, capacitances, 1.2, 0.8) == pytest.approx(21e-15, rel=1e-9)
    assert records.swing_capacitance(levels[::-1], capacitances[::-1], 1.2, 1.05) == pytest.approx(20.375e-15,
                                                                                                    rel=1e-9)


@pytest.mark.parametrize("levels, capacitances, bottom", [([1.2, 0.8], [20e-15, -1e-15], 0.8),
                                                           ([1.2, 1.0], [20e-15, 21e-15], 0.8)])
def test_swing_capacitance_refuses_a_negative_value_or_a_swing_not_probed(levels, capacitances, bottom):
    with pytest.raises(RecordError):
        records.swing_capacitance(levels, capacitances, 1.2, bottom)


def test_dynamic_range_known_answer():
    assert records.dynamic_range_db(52000, 10) == pytest.approx(74.32, abs=0.01)
    with pytest.raises(RecordError):
        records.dynamic_range_db(52000, 0)


def test_seed_text():
    assert records.seed_text([1, 2, 3]) == "1 to 3"
    assert records.seed_text([1, 3, 4]) == "1, 3, 4"


# READING RUN FOLDERS

def test_spreads_from_sample_folders(runs):
    found = records.spreads(runs, 3)
    assert found["gain_sigma_pct"][1] == pytest.approx(0.2, rel=1e-6)
    assert found["gain_sigma_pct"][4] == pytest.approx(0.1, rel=1e-6)
    assert found["gain_sigma_pct"][8] == pytest.approx(0.1 * math.sqrt(3), rel=1e-6)
    assert found["offset_sigma_v"] == pytest.approx(200e-6, rel=1e-6)
    assert found["offset_mean_v"] == pytest.approx(700e-6, rel=1e-6)
    assert found["model_seeds"] == [1, 2, 3]
    assert found["hold_sigma_pct"] == pytest.approx({"loss_hold_cb_pct": 0.1, "loss_hold_cs_pct": 0.2}, rel=1e-6)
    assert found["hold_sum_sigma_pct"] == pytest.approx(0.3, rel=1e-6)
    assert found["g8_without_holds_sigma_pct"] == pytest.approx(records.sigma([1.5, 1.8, 2.4]), rel=1e-6)


def test_correlation_known_answers():
    assert records.correlation([1, 2, 3], [2, 4, 6]) == pytest.approx(1.0)
    assert records.correlation([1, 2, 3], [6, 4, 2]) == pytest.approx(-1.0)
    assert records.correlation([1, 2, 3, 4], [1, -1, -1, 1]) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(RecordError):
        records.correlation([1, 1, 1], [1, 2, 3])


@pytest.mark.parametrize("samples", [2, 4])
def test_sample_count_other_than_asked_fails(runs, samples):
    with pytest.raises(RecordError, match="samples"):
        records.spreads(runs, samples)


def test_missing_sample_folder_fails(runs):
    shutil.rmtree(runs / "spec" / "offset" / "tt_sample_2")
    with pytest.raises(RecordError):
        records.spreads(runs, 3)


def test_missing_figure_fails(runs):
    log = runs / "spec" / "model_blocks" / "tt_sample_3" / "command.log"
    log.write_text(log.read_text().replace("gain_error_g4_pct", "gain_error_g5_pct"))
    with pytest.raises(RecordError, match="gain_error_g4_pct"):
        records.spreads(runs, 3)


def test_garbled_figure_fails(runs):
    log = runs / "spec" / "offset" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("offset_mv = 0.5", "offset_mv = 0.5x"))
    with pytest.raises(RecordError, match="offset_mv"):
        records.spreads(runs, 3)


def test_figure_printed_twice_fails(runs):
    log = runs / "spec" / "offset" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text() + "offset_mv = 0.6\n")
    with pytest.raises(RecordError, match="2 times"):
        records.spreads(runs, 3)


def test_missing_log_fails(runs):
    (runs / "spec" / "model_blocks" / "tt_sample_1" / "command.log").unlink()
    with pytest.raises(RecordError, match="command.log"):
        records.spreads(runs, 3)


def test_missing_seed_fails(runs):
    (runs / "spec" / "offset" / "tt_sample_2" / "run.sp").write_text("offset: whole channel\n.temp 27\n")
    with pytest.raises(RecordError, match="seed"):
        records.spreads(runs, 3)


def test_linearity_curves_and_worst(runs):
    curves = records.model_linearity(runs, "slow")
    assert sorted(curves) == [1, 2, 4, 8]
    steps, deviation = curves[8]
    assert steps[-1] == pytest.approx(0.15)
    assert records.worst_abs(deviation) == pytest.approx(0.48)


@pytest.mark.parametrize("old, new, message", [
    ("gain,pixel_step_v,deviation_pct", "gain,step,deviation", "header"),
    ("4,0.075000,", "4,0.075000,0.1,", "fields"),
    ("2,0.100000,", "2,0.1x,", "unreadable"),
    ("8,0.150000,", "3,0.150000,", "no such setting"),
])
def test_garbled_linearity_fails(runs, old, new, message):
    path = runs / "spec" / "model_blocks" / "tt" / "linearity.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(RecordError, match=message):
        records.model_linearity(runs, "tt")


def test_linearity_that_disagrees_with_the_printed_worst_fails(runs):
    log = runs / "spec" / "model_blocks" / "fast" / "command.log"
    log.write_text(log.read_text().replace("inl_g2_pct = 0.0300", "inl_g2_pct = 0.0600"))
    with pytest.raises(RecordError, match="disagree"):
        records.model_linearity(runs, "fast")


def test_garbled_linearity_case_fails(tmp_path):
    with pytest.raises(RecordError):
        records.read_linearity(CASES / "records_garbled_linearity.csv")
    with pytest.raises(RecordError, match="no "):
        records.read_linearity(tmp_path / "linearity.csv")


def test_pixel_capacitance(runs):
    levels, capacitances = records.pixel_capacitance(runs)
    assert list(levels) == pytest.approx(records.PIXEL_LEVELS)
    assert capacitances[-1] == pytest.approx(22e-15)


def test_pixel_node_off_its_level_fails(runs):
    log = runs / "spec" / "pixel_cap" / "tt" / "run.log"
    log.write_text(log.read_text().replace("pix_level_v = 0.900000", "pix_level_v = 0.950000"))
    with pytest.raises(RecordError, match="sat at"):
        records.pixel_capacitance(runs)


def test_pixel_capacitance_with_a_level_missing_fails(runs):
    log = runs / "spec" / "pixel_cap" / "tt" / "run.log"
    log.write_text("\n".join(log.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(RecordError, match="expected"):
        records.pixel_capacitance(runs)


def test_read_noise_of_the_model_and_the_noise_bench(runs):
    model_noise, bench_noise = records.read_noise(runs, "model_noise"), records.read_noise(runs, "noise")
    assert (model_noise[1], model_noise[8]) == pytest.approx((850e-6, 210e-6))
    assert (bench_noise[1], bench_noise[8]) == pytest.approx((900e-6, 220e-6))


def test_read_noise_without_a_gain_fails(runs):
    log = runs / "spec" / "noise" / "tt" / "command.log"
    log.write_text(log.read_text().replace("noise_g2_uv = 480.00\n", ""))
    with pytest.raises(RecordError, match="noise_g2_uv"):
        records.read_noise(runs, "noise")


def test_missing_corner_folder_fails(runs):
    shutil.rmtree(runs / "spec" / "linearity" / "fast")
    with pytest.raises(RecordError, match="no run folder"):
        records.corner_folder(runs, "linearity", "fast")


# RECORDS

def test_fpn_record(tmp_path, runs, on_commit):
    folder = record_folder(tmp_path, runs)
    doc = tmp_path / "doc"
    doc.mkdir()
    found, table = records.write_fpn(folder, 3, doc)
    assert table[1]["full"][0] == pytest.approx(math.sqrt(200e-6 ** 2 + (0.4 * 0.002) ** 2), rel=1e-6)
    text = (doc / "fpn.md").read_text()
    assert "commit abc1234" in text and "seeds 1 to 3" in text and "| 1 | 400 | 200.0 | 447.2 | 824.6 |" in text
    assert "separate mismatch draws" in text
    assert 0 < (doc / "fpn.png").stat().st_size < 60_000


def test_fpn_record_with_other_sample_count_fails(tmp_path, runs, on_commit):
    folder = record_folder(tmp_path, runs, samples=48)
    with pytest.raises(RecordError, match="48 samples"):
        records.write_fpn(folder, 3, tmp_path)


def test_record_without_run_file_fails(tmp_path):
    with pytest.raises(RecordError, match="run.json"):
        records.write_linearity(tmp_path, tmp_path)


def test_linearity_record(tmp_path, runs, on_commit):
    folder = record_folder(tmp_path, runs, samples=None)
    doc = tmp_path / "doc"
    doc.mkdir()
    _, transistor = records.write_linearity(folder, doc)
    assert transistor == {"tt": 0.10, "slow": 0.30, "fast": 0.20}
    text = (doc / "linearity.md").read_text()
    assert "| slow | 0.0600 | 0.1200 | 0.2400 | 0.4800 | 0.3000 |" in text
    assert "| worst | 0.0600 | 0.1200 | 0.2400 | 0.4800 | 0.3000 |" in text
    assert "0.5% of the 1.2 V output full scale" in text and "Model g8 (% of 1.2 V)" in text


def set_linearity(runs, corner, deviations, transistor):
    """A linearity curve at a corner whose worst point at each gain has the given value and sign."""
    folder = runs / "spec" / "model_blocks" / corner
    rows = ["gain,pixel_step_v,deviation_pct"]
    for gain, worst in zip(model.GAINS, deviations):
        rows += [f"{gain},{step:.6f},{value:.6f}" for step, value in
                 ((0.0, worst / 4), (model.FULL_SCALE[gain] / 2, worst), (model.FULL_SCALE[gain], -worst / 5))]
    (folder / "linearity.csv").write_text("\n".join(rows) + "\n")
    log = "".join(f"inl_g{gain}_pct = {abs(worst):.4f}\n" for gain, worst in zip(model.GAINS, deviations))
    (folder / "command.log").write_text(log)
    (runs / "spec" / "linearity" / corner / "run.log").write_text(f"inl_pct = {transistor}\n")


@pytest.mark.parametrize("order", [("tt", "slow", "fast"), ("fast", "slow", "tt")])
def test_linearity_worst_row_takes_each_column_from_its_own_corner(tmp_path, runs, on_commit, order):
    # Each column's worst sits at a different corner, with either sign, in either order of the corners
    values = [((0.05, -0.02, 0.30, 0.10), 0.12), ((-0.03, 0.11, -0.20, 0.40), 0.31),
              ((0.02, -0.09, 0.10, -0.45), 0.27)]
    for corner, (deviations, transistor) in zip(order, values):
        set_linearity(runs, corner, deviations, transistor)
    folder = record_folder(tmp_path, runs, samples=None)
    doc = tmp_path / "doc"
    doc.mkdir()
    records.write_linearity(folder, doc)
    assert "| worst | 0.0500 | 0.1100 | 0.3000 | 0.4500 | 0.3100 |" in (doc / "linearity.md").read_text()


def test_ptc_record_from_the_fpn_runs(tmp_path, runs, on_commit):
    fpn_runs = tmp_path / "fpn_runs"
    shutil.copytree(runs, fpn_runs)
    fpn = record_folder(tmp_path, fpn_runs, name="fpn")
    folder = record_folder(tmp_path, runs, samples=None, name="ptc", spread="fpn")
    doc = tmp_path / "doc"
    doc.mkdir()
    swing, noise, bench_noise, found = records.write_ptc(folder, fpn, doc)
    # C_pd = 20 + 5 (1.2 - V) fF: its mean over 1.2 to 1.05 V is 20.375 fF and over 1.2 to 0.8 V 21 fF
    assert swing[8][0] == pytest.approx(20.375e-15, rel=1e-9)
    assert swing[1][0] == pytest.approx(21e-15, rel=1e-9)
    electrons = 210e-6 * 20.375e-15 / model.ELECTRON
    full_well = 0.15 * 20.375e-15 / model.ELECTRON
    text = (doc / "ptc.md").read_text()
    assert f"| 8 | 150 | 20.38 | 7.86 | {full_well:.0f} | 210.0 | 220.0 | {electrons:.2f} |" in text
    assert "the fpn record's runs on commit abc1234, 3 samples" in text
    assert 0 < (doc / "ptc.png").stat().st_size < 60_000


def test_ptc_record_with_fpn_runs_of_another_commit_fails(tmp_path, runs, on_commit):
    fpn_runs = tmp_path / "fpn_runs"
    shutil.copytree(runs, fpn_runs)
    fpn = record_folder(tmp_path, fpn_runs, name="fpn")
    state = json.loads((fpn / "run.json").read_text())
    (fpn / "run.json").write_text(json.dumps({**state, "commit": "0ld0ld0"}))
    folder = record_folder(tmp_path, runs, samples=None, name="ptc", spread="fpn")
    with pytest.raises(RecordError, match="0ld0ld0"):
        records.write_ptc(folder, fpn, tmp_path)


@pytest.mark.parametrize("spread", ["own", "fpn", None])
def test_ptc_record_without_its_spread_runs_fails(tmp_path, runs, on_commit, spread):
    more = {"spread": spread} if spread else {}
    folder = record_folder(tmp_path, runs, samples=12, name="ptc", **more)
    with pytest.raises(RecordError):
        records.write_ptc(folder, tmp_path / "fpn", tmp_path)


def test_ptc_record_from_its_own_spread_runs(tmp_path, runs, on_commit):
    spread = tmp_path / "spread"
    shutil.copytree(runs, spread)
    folder = record_folder(tmp_path, runs, samples=3, name="ptc", spread="own")
    shutil.move(spread, folder / "spread")
    doc = tmp_path / "doc"
    doc.mkdir()
    *_, found = records.write_ptc(folder, tmp_path / "fpn", doc)
    assert found["offset_sigma_v"] == pytest.approx(200e-6, rel=1e-6)
    assert "runs of this record on commit abc1234, 3 samples" in (doc / "ptc.md").read_text()


def test_records_config_takes_the_model_bench_cells(tmp_path):
    config = tmp_path / "project.toml"
    config.write_text('[[bench]]\nname = "model"\ncommand = "x"\ncell = ["pixel_follower", "bias"]\n')
    text = records.records_config(config)
    assert 'cell = ["pixel_follower", "bias"]' in text and "--blocks" in text and "--blocks --noise" in text
    config.write_text('[[bench]]\nname = "noise"\ncommand = "x"\n')
    with pytest.raises(RecordError, match="model bench"):
        records.records_config(config)


def test_sample_without_header_or_deck_fails(runs):
    (runs / "spec" / "model_blocks" / "tt_sample_3" / "header.spice").unlink()
    with pytest.raises(RecordError, match="neither header.spice nor run.sp"):
        records.spreads(runs, 3)
