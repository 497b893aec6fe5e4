import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from carmine import model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SWEEP = np.linspace(0.7, 1.3, 61)

specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def linear(slope, offset=0.0):
    return model.Transfer(SWEEP, slope * (SWEEP - 1.2) + 1.2 + offset)


def chain_of(f1=None, f2=None, hold=None, share=None, stage=None, levels=None, hold_cr=None):
    f1, f2 = f1 or linear(1.0), f2 or linear(1.0)
    hold, share = hold or linear(1.0), share or linear(1.0)
    return model.Chain(f1=f1, f2=f2, hold_cb=hold, share_cb=share, hold_cr=hold_cr or hold, share_cr=share,
                       hold_cs=hold, share_cs=share, levels=levels or model.PixelLevels(1.2),
                       stage=stage or {gain: float(gain) for gain in model.GAINS})


# TRANSFERS

def test_secant_of_a_line():
    assert linear(0.99, 0.01).secant(0.9, 1.1) == pytest.approx(0.99, abs=1e-9)


def test_cubic_is_followed_between_samples():
    transfer = model.Transfer(SWEEP, SWEEP ** 3)
    assert transfer(1.0049) == pytest.approx(1.0049 ** 3, rel=1e-9)


def test_unsorted_inputs_are_sorted():
    transfer = model.Transfer([1.0, 0.8, 0.9, 1.2, 1.1], [2.0, 1.6, 1.8, 2.4, 2.2])
    assert transfer.secant(0.85, 1.15) == pytest.approx(2.0)


@pytest.mark.parametrize("inputs, outputs", [
    ([0.8, 0.9], [0.8]),
    ([0.8], [0.8]),
    ([0.8, 0.8, 0.9], [0.8, 0.81, 0.9]),
    ([0.8, float("nan")], [0.8, 0.9]),
])
def test_bad_transfer_fails(inputs, outputs):
    with pytest.raises(ValueError):
        model.Transfer(inputs, outputs)


def test_secant_needs_two_levels():
    with pytest.raises(ValueError):
        linear(1.0).secant(1.0, 1.0)


# PIXEL LEVELS

def test_levels_from_a_run_keep_each_line_reset():
    levels = model.PixelLevels.from_run([1.2076, 1.2011], [1.1768, 1.0780])
    assert levels.reset == pytest.approx(1.20435)
    assert levels.steps(8) == pytest.approx((0.0308, 0.1231))
    assert levels.signals(8) == pytest.approx((1.1768, 1.0780))


def test_levels_of_a_setting_not_run_are_its_fractions_below_the_reset():
    levels = model.PixelLevels.from_run([1.21, 1.20], [1.18, 1.08])
    assert levels.signals(1) == pytest.approx((1.205 - 0.08, 1.205 - 0.32))


@pytest.mark.parametrize("resets, signals", [([1.2, 1.2], [1.08, 1.17]), ([1.2, 1.2], [1.2, 1.08]),
                                             ([1.2, 1.2], [1.17, 0.9]), ([1.2], [1.17])])
def test_levels_that_are_no_pair_of_steps_fail(resets, signals):
    with pytest.raises(ValueError):
        model.PixelLevels.from_run(resets, signals)


# CHAIN GAIN

def test_ideal_chain_reads_the_setting_with_unequal_resets():
    levels = model.PixelLevels.from_run([1.21, 1.20], [1.18, 1.08])
    assert chain_of(levels=levels).gain_error_pct(8) == pytest.approx(0.0, abs=1e-9)


def test_chain_error_with_its_own_reset_path():
    # Cb holds 0.99 and Cr 0.98 of each step, so a line reads 8 (0.9702 (r - 1.2) - 0.9801 (s - 1.2)):
    # 0.234432 V for (1.21, 1.18) and 0.940896 V for (1.20, 1.08), a rise of 0.706464 V over 90 mV,
    # which is 7.8496, 1.88% low.
    levels = model.PixelLevels.from_run([1.21, 1.20], [1.18, 1.08])
    chain = chain_of(hold=linear(0.99), hold_cr=linear(0.98), levels=levels)
    assert chain.gain(8) == pytest.approx(7.8496, rel=1e-6)
    assert chain.gain_error_pct(8) == pytest.approx(-1.88, abs=1e-6)


def test_stage_gain_twice_too_high_is_seen():
    assert chain_of(stage={8: 16.0}).gain_error_pct(8) == pytest.approx(100.0)


def test_swapped_stage_outputs_give_a_negative_gain():
    chain = chain_of(stage={2: -2.0})
    assert chain.gain_error_pct(2) == pytest.approx(-200.0)


def test_terms_name_each_pass():
    terms = chain_of(f1=linear(0.5), f2=linear(0.9)).terms(1)
    assert list(terms) == ["f1", "hold_cb", "share_cb", "f2_copy", "hold_cs", "share_cs", "f2_read", "stage"]
    assert (terms["f1"], terms["f2_copy"], terms["f2_read"]) == pytest.approx((0.5, 0.9, 0.9))


def test_offsets_drop_out_of_the_gain():
    shifted = chain_of(f1=linear(0.99, 0.02), f2=linear(0.98, -0.03), hold=linear(1.0, -0.004),
                       share=linear(0.995, 0.01))
    plain = chain_of(f1=linear(0.99), f2=linear(0.98), share=linear(0.995))
    assert shifted.gain(4) == pytest.approx(plain.gain(4), rel=1e-6)


def test_gain_from_the_pixel_to_cs():
    chain = chain_of(f1=linear(0.99), hold=linear(0.98), share=linear(0.97))
    assert chain.gain_to("cs", 8) == pytest.approx(0.99 * 0.98 * 0.97 * 0.98, rel=1e-9)


def test_missing_stage_setting_fails():
    with pytest.raises(KeyError):
        chain_of(stage={8: 8.0}).gain(1)


def test_level_outside_the_sweep_is_out_of_range():
    # A transfer follower 0.2 V off puts Cs above the 1.3 V top of the sweeps
    chain = chain_of(f2=linear(1.0, 0.2))
    with pytest.raises(model.OutOfRange):
        chain.gain(8)
    assert issubclass(model.OutOfRange, ValueError)


# LINEARITY

def test_linear_chain_has_no_deviation():
    steps, deviation = chain_of(f1=linear(0.99)).linearity(8)
    assert steps[-1] == pytest.approx(0.15)
    assert np.max(np.abs(deviation)) < 1e-9


def test_square_law_follower_deviation_at_gain_8():
    # y = x - k (1.2 - x)^2 gives an output 8 (t + k t^2) for a step t. After a least-squares line the
    # residual of t^2 on [0, T] peaks at T^2 / 6, so the stage's 8 carries it to the output.
    k = 0.05
    f1 = model.Transfer(SWEEP, SWEEP - k * (1.2 - SWEEP) ** 2)
    steps, deviation = chain_of(f1=f1).linearity(8, points=201)
    expected = 8 * k * 0.15 ** 2 / 6 / model.OUTPUT_SWING * 100
    assert np.max(np.abs(deviation)) == pytest.approx(expected, rel=0.02)


# STAGE

UNIT, FEEDBACK = 1e-12, 1e-12


def stage_of(plus_extra=None, minus_extra=None, ota_input=0.0):
    plus = {"bg0": UNIT, "bg1": UNIT, "bg2": 2 * UNIT, "bg3": 4 * UNIT, "cfp": FEEDBACK, **(plus_extra or {})}
    minus = {"linem": 8 * UNIT, "cfn": FEEDBACK, **(minus_extra or {})}
    return model.Stage(plus=plus, minus=minus, ota_input=ota_input)


@pytest.mark.parametrize("gain", model.GAINS)
def test_stage_of_ideal_capacitors_is_its_unit_count(gain):
    assert stage_of().gain(gain, 1e15) == pytest.approx(gain, rel=1e-9)


def test_wiring_to_the_feedback_plate_adds_to_cf():
    stage = stage_of({"cfp": 1.1 * FEEDBACK}, {"cfn": 1.1 * FEEDBACK})
    assert stage.gain(8, 1e15) == pytest.approx(8 / 1.1, rel=1e-9)


def test_wiring_to_the_other_output_takes_from_cf():
    # The two sides' feedback capacitances average to 0.95 pF; the totals stay equal through vss
    stage = stage_of({"outn": 0.1e-12}, {"vss": 0.1e-12})
    assert stage.gain(8, 1e15) == pytest.approx(8 / 0.95, rel=1e-9)


def test_wiring_to_an_unselected_group_is_not_signal():
    stage = stage_of({"bg3": 4 * UNIT + 0.4e-12})
    assert stage.gain(4, 1e15) == pytest.approx(4.0, rel=1e-9)
    assert stage.gain(8, 1e15) == pytest.approx(8.4, rel=1e-9)


def test_stage_against_a_nodal_solution():
    # Charge on each floating summing node and the OTA, solved for the output without the closed form
    stage = stage_of({"vss": 0.3e-12, "inp": 0.02e-12, "xota_tail": 0.01e-12},
                     {"vss": 0.31e-12, "inn": 0.02e-12}, ota_input=0.7e-12)
    ota_gain = 800.0
    total = sum(stage.plus.values()) + stage.ota_input
    between = 0.02e-12
    signal = 8 * UNIT
    # Unknowns: inn, inp, differential output, for a bank line step of 1 V
    matrix = np.array([[total, -between, -FEEDBACK / 2],
                       [-between, total, FEEDBACK / 2],
                       [-ota_gain, ota_gain, -1.0]])
    inn, inp, output = np.linalg.solve(matrix, [signal, 0.0, 0.0])
    assert stage.gain(8, ota_gain) == pytest.approx(-output, rel=1e-9)


def test_stage_needs_a_positive_ota_gain():
    with pytest.raises(ValueError):
        stage_of().gain(8, 0.0)


def test_effective_ota_gain_over_a_span():
    outputs, gains = [-1.0, 0.0, 1.0], [1000.0, 500.0, 1 / 3e-3]
    assert model.effective_ota_gain(outputs, gains, -1.0, 1.0) == pytest.approx(500.0, rel=1e-9)
    assert model.effective_ota_gain(outputs[::-1], gains[::-1], 0.0, 1.0) == pytest.approx(400.0, rel=1e-9)
    assert model.effective_ota_gain(outputs, [600.0] * 3, -0.36, 0.36) == pytest.approx(600.0)


def test_effective_ota_gain_outside_its_run_is_out_of_range():
    with pytest.raises(model.OutOfRange):
        model.effective_ota_gain([-0.5, 0.5], [600.0, 600.0], -0.6, 0.4)


def test_output_span_at_gain_8_and_1():
    assert model.output_span(8) == pytest.approx((-0.36, 0.36))
    assert model.output_span(1) == pytest.approx((-0.52, -0.28))


# NETLIST

@pytest.mark.parametrize("text, value", [("2.45953e-14", 2.45953e-14), ("1.5f", 1.5e-15), ("10meg", 1e7),
                                         ("3pF", 3e-12), ("-2u", -2e-6)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "f1"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        model.spice_number(text)


def test_extracted_core_capacitors():
    capacitors = model.core_capacitors((CASES / "model_core_flat.spice").read_text())
    mims = {capacitor.path: capacitor.nodes for capacitor in capacitors if capacitor.is_mim}
    assert mims["x7"] == ("inn", "cfp") and len(mims) == 7
    values = {capacitor.path: capacitor.value for capacitor in capacitors if not capacitor.is_mim}
    assert values["cw1"] == pytest.approx(2.5e-15)

    mim_values = {path: (500e-15 if nodes[1].startswith("cf") else 520e-15) for path, nodes in mims.items()}
    summing = model.summing_node_capacitance(capacitors, mim_values)
    assert summing["inn"]["bg0"] == pytest.approx(545e-15)
    assert summing["inn"]["cfp"] == pytest.approx(523e-15)
    assert summing["inn"]["inp"] == summing["inp"]["inn"] == pytest.approx(20e-15)
    assert "bg1" not in summing["inn"]


def test_schematic_core_is_flattened():
    capacitors = model.core_capacitors((CASES / "model_core_schematic.spice").read_text())
    nodes = {capacitor.path: capacitor.nodes for capacitor in capacitors}
    assert nodes["xbank.xcp3a"] == ("inn", "bg3")
    assert nodes["xbank.xcfn"] == ("inp", "cfn")
    assert nodes["xbank.cwire"] == ("inn", "xbank_mid")
    assert nodes["xota.xclp"] == ("outp", "vss")


def test_netlist_without_the_core_fails():
    with pytest.raises(ValueError, match="cds_core"):
        model.core_capacitors(".subckt other a b\nc1 a b 1f\n.ends\n")


def test_mim_without_a_value_fails():
    capacitors = model.core_capacitors((CASES / "model_core_flat.spice").read_text())
    with pytest.raises(KeyError):
        model.summing_node_capacitance(capacitors, {})


# NOISE

def test_readout_noise_refers_each_event_once():
    # Four events of 100 uV at nodes 0.5 below the pixel and two of 300 uV at a chain gain of 7.5
    events = {name: (1e-8, 0.5) for name in model.NOISE_EVENTS[:4]}
    events.update({name: (9e-8, 7.5) for name in model.NOISE_EVENTS[4:]})
    expected = math.sqrt(4 * 1e-8 / 0.25 + 2 * 9e-8 / 56.25)
    assert model.readout_noise(events) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("change", ["missing", "negative", "zero gain"])
def test_readout_noise_with_a_bad_event_fails(change):
    events = {name: (1e-8, 1.0) for name in model.NOISE_EVENTS}
    if change == "missing":
        del events["ph2_output"]
    elif change == "negative":
        events["f2_cr"] = (-1e-8, 1.0)
    else:
        events["f2_cs"] = (1e-8, 0.0)
    with pytest.raises(ValueError):
        model.readout_noise(events)


# FPN AND PHOTON TRANSFER

def test_line_fpn():
    assert model.line_fpn(0.0, 0.01, 3e-4) == pytest.approx(3e-4)
    assert model.line_fpn(0.4, 0.01, 3e-3) == pytest.approx(5e-3)


def test_conversion_gain_of_one_femtofarad():
    assert model.conversion_gain(1e-15) == pytest.approx(160.2e-6, rel=1e-3)
    with pytest.raises(ValueError):
        model.conversion_gain(0.0)


def test_photon_transfer_shot_noise():
    capacitance = 20e-15
    curve = model.photon_transfer([0.0, 0.4], capacitance, read_noise=200e-6)
    shot = math.sqrt(0.4 * model.ELECTRON / capacitance)
    assert curve["shot"][1] == pytest.approx(shot)
    assert curve["temporal"][0] == pytest.approx(200e-6)
    assert curve["temporal"][1] == pytest.approx(math.hypot(shot, 200e-6))
    with pytest.raises(ValueError):
        model.photon_transfer([-0.1], capacitance, 200e-6)


def test_full_well_of_20_ff_at_gain_8():
    assert model.full_well_electrons(8, 20e-15) == pytest.approx(18725, rel=1e-4)


# BENCH: READING THE RUNS

def hold_log(levels=bench.LEVELS):
    lines = []
    for index, level in enumerate(levels):
        values = {"f1_cb": level - 0.01, "held_cb": 0.996 * (level - 0.01) + 0.002,
                  "f2_cr": level - 0.02, "held_cr": 0.995 * (level - 0.02),
                  "f2_cs": level - 0.02, "held_cs": 0.994 * (level - 0.02)}
        values["xin_cb"] = 0.994 * values["held_cb"] + 0.006 * 1.2
        values["xin_cr"] = 0.993 * values["held_cr"] + 0.007 * 1.2
        values["xin_cs"] = 0.992 * values["held_cs"] + 0.008 * 1.2
        lines += [f"{name}_{index} = {values[name]:.9f}" for name, _, _ in bench.HOLD_SAMPLES]
    return "\n".join(lines) + "\n"


def test_holds_and_shares_from_their_log():
    holds = bench.read_holds(hold_log())
    slopes = {name: holds[name].secant(0.9, 1.1) for name in ("hold_cb", "hold_cr", "hold_cs")}
    assert slopes == pytest.approx({"hold_cb": 0.996, "hold_cr": 0.995, "hold_cs": 0.994})
    assert holds["share_cs"].secant(0.9, 1.1) == pytest.approx(0.992)
    assert holds["share_cb"](1.0) == pytest.approx(0.994 + 0.0072)


def test_missing_share_level_fails():
    log = "\n".join(line for line in hold_log().splitlines() if not line.startswith("xin_cs_4 ="))
    with pytest.raises(ValueError, match="xin_cs_4"):
        bench.read_holds(log)


def test_garbled_hold_figure_fails():
    log = hold_log().replace("held_cr_2 = ", "held_cr_2 = x", 1)
    with pytest.raises(ValueError, match="held_cr_2"):
        bench.read_holds(log)


def test_hold_figure_printed_twice_fails():
    with pytest.raises(ValueError, match="2 times"):
        bench.read_holds(hold_log() + "f1_cb_0 = 0.71\n")


def transfer_table(path, rows=61, columns=4, shift=0.0):
    sweep = np.linspace(0.7, 1.3, rows)
    table = np.column_stack([sweep, 0.999 * sweep, sweep + shift, 0.998 * sweep])[:, :columns]
    np.savetxt(path, table)
    return path


def test_transfers_from_the_dc_sweep(tmp_path):
    f1, f2 = bench.read_transfers(transfer_table(tmp_path / "transfer.txt"))
    assert (f1.secant(0.9, 1.1), f2.secant(0.9, 1.1)) == pytest.approx((0.999, 0.998))


@pytest.mark.parametrize("rows, columns, shift", [(61, 3, 0.0), (40, 4, 0.0), (61, 4, 0.01)])
def test_transfers_of_the_wrong_shape_or_sweep_fail(tmp_path, rows, columns, shift):
    path = transfer_table(tmp_path / "transfer.txt", rows, columns, shift)
    with pytest.raises(ValueError):
        bench.read_transfers(path)


CHAIN_LOG = """pix_reset_low_v = 1.205
pix_signal_low_v = 1.175
pix_reset_high_v = 1.2
pix_signal_high_v = 1.08
c_pd_ff = 20.6
output_low_v = -0.36
output_high_v = 0.3672
"""


def test_chain_error_known_answer_and_sign():
    # 0.7272 V over 90 mV is 8.08, 1% above 8; swapped outputs read the same slope negative
    assert bench.chain_error_pct(CHAIN_LOG) == pytest.approx(1.0, abs=1e-9)
    swapped = CHAIN_LOG.replace("-0.36", "A").replace("0.3672", "-0.3672").replace("A", "0.36")
    assert bench.chain_error_pct(swapped) == pytest.approx(-201.0, abs=1e-9)


@pytest.mark.parametrize("old, new", [("output_high_v = 0.3672", "output_high_v = 0.36x"),
                                      ("c_pd_ff = 20.6\n", ""),
                                      ("pix_signal_low_v = 1.175", "pix_signal_low_v = 1.21")])
def test_garbled_or_missing_chain_figure_fails(old, new):
    with pytest.raises(ValueError):
        bench.chain_error_pct(CHAIN_LOG.replace(old, new))


def test_ota_figures_each_read_once():
    lines = [f"ota_output_{index}_v = {2 * offset}\nota_gain_{index} = {6000 - 1000 * abs(offset)}"
             for index, offset in enumerate(bench.OUTPUT_OFFSETS)]
    log = "\n".join(lines) + "\nota_input_f = 6.8e-13\n"
    outputs, gains, input_capacitance = bench.read_ota(log)
    assert outputs[-1] == pytest.approx(0.636) and gains[0] == pytest.approx(5682)
    assert input_capacitance == pytest.approx(6.8e-13)
    with pytest.raises(ValueError):
        bench.read_ota(log.replace("ota_gain_3 = 6000.0\n", ""))


def test_stage_run_and_its_capacitors():
    log = "".join(f"error_g{gain}_pct = -0.2\n" for gain in model.GAINS) + "cu_over_cf = 1.0278\nmim_0_f = 5e-13\n"
    assert bench.read_stage(log)[8] == pytest.approx(8 * 1.0278 * 0.998)
    assert bench.read_mims(log, ["x5"]) == {"x5": 5e-13}
    with pytest.raises(ValueError, match="mim_1_f"):
        bench.read_mims(log, ["x5", "x6"])
    with pytest.raises(ValueError, match="error_g4_pct"):
        bench.read_stage(log.replace("error_g4_pct = -0.2", "error_g4_pct = -0.2%"))


# BENCH: DECKS

def test_phase_pulses():
    assert bench.pulses(((0, 1000), (2000, 2900))) == ("pwl(0 {vdd} 1000n {vdd} 1001n 0 2000n 0 2001n {vdd} "
                                                        "2900n {vdd} 2901n 0)")
    assert bench.pulses(((1150, 1900),)) == "pwl(0 0 1150n 0 1151n {vdd} 1900n {vdd} 1901n 0)"


def test_every_deck_runs_one_thread_without_klu(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    decks = [bench.transfer_deck(), bench.hold_deck(), bench.chain_deck(), bench.pixel_deck(), bench.ota_deck(),
             bench.stage_deck(["x5"]), bench.capacitor_deck(["x5"])]
    decks += [text for _, text, _ in bench.noise_decks(model.GAINS).values()]
    for text in decks:
        assert text.count("set num_threads=1") == 1
        assert "klu" not in text.lower()
    assert "@c.xcore.x5.c1[capacitance]" in decks[5] and "@c.xcore.x5.c1[capacitance]" in decks[6]
    assert "\ntran " not in decks[6]


def test_chain_deck_calibrates_on_line_1_and_takes_20_and_80_percent(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = bench.chain_deck()
    assert "vphoto photo 0 pwl(0 0.15 20.3u 0.15 20.301u 0.03 40.3u 0.03 40.301u 0.12)" in text
    assert text.index("stop when time > 16.5u") < text.index("resume") < text.index("pix_reset_low")


def test_noise_runs_of_each_setting(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    gain_8 = bench.noise_decks((8,))
    assert sorted(event for _, event in gain_8) == sorted(model.NOISE_EVENTS)
    every = bench.noise_decks(model.GAINS)
    names = {name for name, _, _ in every.values()}
    # The reset-level runs serve every setting, and each setting has its own four signal-level runs
    assert len(every) == 24 and len(names) == 2 + 4 * 4
    assert "pix at 0.8 V" in every[1, "f1_cb_signal"][1] and "pix at 1.05 V" in every[8, "f1_cb_signal"][1]


def test_levels_printed_to_the_microvolt():
    log = CHAIN_LOG.replace("pix_reset_low_v = 1.205", "pix_reset_low_v = 1.2050040000e+00")
    levels, c_pd = bench.read_levels(log)
    assert levels.steps(8)[0] == pytest.approx(0.030004, abs=1e-9) and c_pd == pytest.approx(20.6)


def test_a_bench_control_block_in_an_include_is_replaced_whole(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = bench.capacitor_deck(["x5"])
    # gain_cds includes its run, control block and all, ahead of the core it measures
    assert "xcore f2out" in text and "\ntran " not in text and text.count(".control") == 1
    assert text.rstrip().endswith(".endc\n.end") and text.index("xcore f2out") < text.index(".control")
