import math

import numpy as np
import pytest

from carmine import noise

BOLTZMANN = 1.380649e-23
EULER_GAMMA = 0.5772156649015329
FREQUENCY = np.logspace(0, 9, 181)  # dec 20 from 1 Hz to 1 GHz, as the bench runs


def spectrum_vectors(total, flicker):
    return {
        "frequency": FREQUENCY,
        "onoise_spectrum": np.sqrt(total),
        "onoise.m.x1.m1.1overf": np.sqrt(flicker),
        "onoise.m.x1.m1.id": np.sqrt(total - flicker),
    }


def raw_text(names, rows, points=None):
    lines = [
        "Title: test",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


# KNOWN ANSWERS

def test_white_noise_on_rc_gives_kt_over_c():
    temperature = 300.15
    resistance, capacitance = 100e3, 1e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    density = 4 * BOLTZMANN * temperature * resistance / (1 + (FREQUENCY / corner) ** 2)
    frequency, total, flicker = noise.split_spectrum(spectrum_vectors(density, 0 * density))
    variance = noise.sampled_variance(frequency, total, flicker)
    assert variance == pytest.approx(BOLTZMANN * temperature / capacitance, rel=5e-3)


def test_white_noise_passes_the_cds_share_in_full():
    density = np.full_like(FREQUENCY, 1e-16)
    variance = noise.sampled_variance(FREQUENCY, density, 0 * density, 14e-6)
    assert variance == pytest.approx(1e-16 * (FREQUENCY[-1] - FREQUENCY[0]), rel=1e-9)


@pytest.mark.parametrize("interval", [14e-6, 2e-6])
def test_flicker_share_of_cds_filter_matches_hand_integral(interval):
    # Half of the integral of K/f 4 sin^2(pi f dt) from 0 to fmax, which is
    # 2K (gamma + ln(2 pi fmax dt)) when fmax dt is large; the band below 1 Hz adds 1e-9 of it.
    coefficient = 1e-12
    flicker = coefficient / FREQUENCY
    variance = noise.sampled_variance(FREQUENCY, flicker, flicker, interval)
    expected = coefficient * (EULER_GAMMA + math.log(2 * math.pi * FREQUENCY[-1] * interval))
    assert variance == pytest.approx(expected, rel=1e-2)


def test_flicker_counts_in_full_without_an_interval():
    coefficient = 1e-12
    flicker = coefficient / FREQUENCY
    variance = noise.sampled_variance(FREQUENCY, flicker, flicker)
    assert variance == pytest.approx(coefficient * math.log(1e9), rel=1e-9)


def test_cds_weight_is_small_below_one_over_interval_and_two_above():
    frequency = np.array([1.0, 1.1, 1e9, 1.1e9])
    weight = noise.cds_weight(frequency, 14e-6)
    assert weight[0] == pytest.approx(4 * math.sin(math.pi * 1.05 * 14e-6) ** 2, rel=1e-2)
    assert weight[2] == pytest.approx(2.0, abs=1e-3)
    assert noise.cds_weight(frequency, 14e-6, 0.5)[2] == pytest.approx(1.0, abs=1e-3)


def test_band_integrals_are_exact_for_power_laws():
    assert noise.band_integrals([1.0, 10.0], [1.0, 0.1])[0] == pytest.approx(math.log(10))
    assert noise.band_integrals([1.0, 10.0], [1.0, 100.0])[0] == pytest.approx((1000 - 1) / 3)
    assert noise.band_integrals([1.0, 3.0], [0.0, 2.0])[0] == pytest.approx(2.0)


# EVENTS

def test_worst_picks_the_larger_in_either_order():
    assert noise.worst({"dark": 1.0, "full": 2.0}) == ("full", 2.0)
    assert noise.worst({"full": 2.0, "dark": 1.0}) == ("full", 2.0)
    assert noise.worst({"dark": 3.0, "full": 2.0}) == ("dark", 3.0)
    with pytest.raises(ValueError):
        noise.worst({})


def test_refer_scales_to_output_and_back_by_chain_gain():
    assert noise.refer(1e-8, 10.0, 8.0) == pytest.approx(1e-8 * (10 / 8) ** 2)
    assert noise.refer(1e-8, 1.0, 8.0) == pytest.approx(1e-8 / 64)
    with pytest.raises(ValueError):
        noise.refer(1e-8, 1.0, -8.0)


SAMPLING = {"f1_cb_reset": 9e-9, "f2_cr": 9e-9, "f1_cb_signal": 8e-9, "f2_cs": 8e-9}
PARTS_G8 = {"gain_f1": 0.99, "xin_share": 0.995, "gain_f2": 0.99, "gain_stage": 7.9}


def setting(ph1_bank=1e-6, ph2_output=2.5e-7):
    return {**SAMPLING, "ph1_bank": ph1_bank, "ph2_output": ph2_output}


def test_setting_events_at_gain_8_by_hand():
    chain, events = noise.setting_events(setting(), PARTS_G8)
    assert chain == pytest.approx(0.99 * 0.995 * 0.99 * 0.995 * 7.9, rel=1e-12)
    assert events["f1_cb_reset"] == pytest.approx(9e-9 / 0.99 ** 2, rel=1e-12)
    assert events["f2_cs"] == pytest.approx(8e-9 / (0.99 * 0.99 * 0.995) ** 2, rel=1e-12)
    assert events["ph1_bank"] == pytest.approx(1e-6 / chain ** 2, rel=1e-12)
    assert list(events) == list(noise.EVENTS)


def test_lower_gain_raises_only_the_bank_and_output_events():
    chain_8, events_8 = noise.setting_events(setting(), PARTS_G8)
    chain_4, events_4 = noise.setting_events(setting(), {**PARTS_G8, "gain_stage": 3.95})
    assert chain_4 == pytest.approx(chain_8 / 2, rel=1e-12)
    for event in ("f1_cb_reset", "f2_cr", "f1_cb_signal", "f2_cs"):
        assert events_4[event] == pytest.approx(events_8[event], rel=1e-12)
    for event in ("ph1_bank", "ph2_output"):
        assert events_4[event] == pytest.approx(4 * events_8[event], rel=1e-12)


def test_gain_1_total_by_hand():
    # Unit stage gain, every other part ideal: each event is its own variance
    parts = {"gain_f1": 1.0, "xin_share": 1.0, "gain_f2": 1.0, "gain_stage": 1.0}
    chain, events = noise.setting_events(setting(ph1_bank=4e-8, ph2_output=1e-8), parts)
    assert chain == 1.0
    assert noise.total_rms(events.values()) == pytest.approx(math.sqrt(34e-9 + 5e-8), rel=1e-12)


@pytest.mark.parametrize("missing", ["ph1_bank", "f2_cs", "gain_stage", "xin_share"])
def test_setting_events_missing_input_raises(missing):
    variances, parts = setting(), dict(PARTS_G8)
    (variances if missing in variances else parts).pop(missing)
    with pytest.raises(ValueError):
        noise.setting_events(variances, parts)


@pytest.mark.parametrize("bad", [
    ({"ph1_bank": float("nan")}, {}),
    ({"ph2_output": -1e-9}, {}),
    ({}, {"gain_stage": 0.0}),
    ({}, {"gain_stage": float("nan")}),
    ({}, {"xin_share": -0.99}),
    ({"ph1_bank_g4": 1e-6}, {}),
    ({}, {"stage_gain": 7.9}),
])
def test_setting_events_bad_input_raises(bad):
    extra_variances, extra_parts = bad
    with pytest.raises(ValueError):
        noise.setting_events({**setting(), **extra_variances}, {**PARTS_G8, **extra_parts})


def test_total_adds_variances():
    assert noise.total_rms([9.0, 16.0]) == pytest.approx(5.0)
    assert noise.total_rms([16.0, 9.0]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        noise.total_rms([])
    with pytest.raises(ValueError):
        noise.total_rms([1.0, float("nan")])


# NGSPICE OUTPUT

def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "event.raw"
    names = ["frequency", "onoise_spectrum", "onoise.m.x1.m1.1overf"]
    path.write_text(raw_text(names, [[1.0, 2e-8, 1e-8], [10.0, 1e-8, 3e-9]]))
    vectors = noise.read_raw(path)
    assert list(vectors) == names
    assert vectors["onoise_spectrum"] == pytest.approx([2e-8, 1e-8])
    frequency, total, flicker = noise.split_spectrum(vectors)
    assert total == pytest.approx([4e-16, 1e-16])
    assert flicker == pytest.approx([1e-16, 9e-18])


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(OSError):
        noise.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("damage", ["truncated", "garbled", "no_header", "count", "empty"])
def test_damaged_raw_file_raises(tmp_path, damage):
    names = ["frequency", "onoise_spectrum", "onoise.m.x1.m1.1overf"]
    text = raw_text(names, [[1.0, 2e-8, 1e-8], [10.0, 1e-8, 3e-9]])
    if damage == "truncated":
        text = text[: text.rindex("\t")]
    elif damage == "garbled":
        text = text.replace("1.000000000e-08", "1.0e-0x", 1)
    elif damage == "no_header":
        text = text.replace("Variables:\n", "")
    elif damage == "count":
        text = raw_text(names, [[1.0, 2e-8, 1e-8], [10.0, 1e-8, 3e-9]], points=3)
    else:
        text = ""
    path = tmp_path / "event.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise.read_raw(path)


def test_spectrum_without_flicker_generators_raises():
    with pytest.raises(ValueError):
        noise.split_spectrum({"frequency": FREQUENCY, "onoise_spectrum": FREQUENCY})
    with pytest.raises(ValueError):
        noise.split_spectrum({"frequency": FREQUENCY})


def test_figures_from_log():
    log = "Doing analysis\ngain_f1 = 9.847359e-01\nc_xin = 4.41e-15\ngain_f1 = 9.9e-01\n"
    assert noise.read_figures(log, ["gain_f1", "c_xin"]) == {"gain_f1": 0.99, "c_xin": 4.41e-15}


@pytest.mark.parametrize("log", [
    "gain_f1 = 9.8e-01\n",
    "gain_f1 = 9.8e-01\nc_xin = nan\n",
    "gain_f1 = 9.8e-01\nc_xin = garbage\n",
    "",
])
def test_missing_or_garbled_figures_raise(log):
    with pytest.raises(ValueError):
        noise.read_figures(log, ["gain_f1", "c_xin"])


# SOURCES

def source_vectors():
    """Three sources in both of ngspice's naming styles, flat densities, flicker a quarter of each."""
    densities = {"onoise.m.xdut.xcds.xota.xm1.msky130_fd_pr__nfet_01v8_lvt": 4e-16,
                 "onoise_r.xdut.xf2.r1": 1e-16,
                 "onoise_rrefp": 9e-16}
    vectors = {"frequency": FREQUENCY}
    for name, density in densities.items():
        flicker = ".1overf" if name.startswith("onoise.") else "_1overf"
        vectors[name] = np.full_like(FREQUENCY, math.sqrt(density))
        vectors[name + flicker] = np.full_like(FREQUENCY, math.sqrt(density / 4))
        vectors[name + (".id" if name.startswith("onoise.") else "_thermal")] = np.full_like(
            FREQUENCY, math.sqrt(3 * density / 4))
    vectors["onoise_spectrum"] = np.full_like(FREQUENCY, math.sqrt(14e-16))
    return vectors


def test_sources_are_keyed_by_instance_path():
    sources = noise.source_spectra(source_vectors())
    assert sorted(sources) == ["rrefp", "xdut.xcds.xota.xm1.msky130_fd_pr__nfet_01v8_lvt", "xdut.xf2.r1"]
    total, flicker = sources["xdut.xf2.r1"]
    assert total == pytest.approx(np.full_like(FREQUENCY, 1e-16))
    assert flicker == pytest.approx(np.full_like(FREQUENCY, 0.25e-16))


def test_sources_that_miss_the_total_raise():
    vectors = source_vectors()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.01
    with pytest.raises(ValueError):
        noise.source_spectra(vectors)
    vectors = source_vectors()
    del vectors["onoise_rrefp"], vectors["onoise_rrefp_1overf"]
    with pytest.raises(ValueError):
        noise.source_spectra(vectors)


def test_unknown_noise_vector_raises():
    vectors = source_vectors()
    vectors["onoise_something"] = FREQUENCY
    with pytest.raises(ValueError):
        noise.source_spectra(vectors)
    with pytest.raises(ValueError):
        noise.source_spectra({"frequency": FREQUENCY, "onoise_spectrum": FREQUENCY})


def test_groups_take_their_sources_and_add_up():
    sources = noise.source_spectra(source_vectors())
    band = FREQUENCY[-1] - FREQUENCY[0]
    groups = {"ota": ("xdut.xcds.xota",), "references": ("rrefp",)}
    variances = noise.group_variances(FREQUENCY, sources, groups)
    assert variances["ota"] == pytest.approx(4e-16 * band, rel=1e-9)
    assert variances["references"] == pytest.approx(9e-16 * band, rel=1e-9)
    assert variances["other"] == pytest.approx(1e-16 * band, rel=1e-9)
    noise.check_sum(variances.values(), 14e-16 * band)


def test_group_prefix_stops_at_an_instance_boundary():
    sources = noise.source_spectra(source_vectors())
    with pytest.raises(ValueError):
        noise.group_variances(FREQUENCY, sources, {"ota": ("xdut.xcds.xot",)})


def test_first_group_wins_in_either_order():
    sources = noise.source_spectra(source_vectors())
    band = FREQUENCY[-1] - FREQUENCY[0]
    stage_first = noise.group_variances(FREQUENCY, sources, {"stage": ("xdut.xcds",), "channel": ("xdut",)})
    assert stage_first["stage"] == pytest.approx(4e-16 * band, rel=1e-9)
    assert stage_first["channel"] == pytest.approx(1e-16 * band, rel=1e-9)
    with pytest.raises(ValueError):
        noise.group_variances(FREQUENCY, sources, {"channel": ("xdut",), "ota": ("xdut.xcds.xota",)})


def test_group_flicker_goes_through_the_cds_filter():
    flicker = 1e-12 / FREQUENCY
    sources = {"xdut.xf2.xm1": (1e-22 + flicker, flicker), "xdut.xf2.xm2": (1e-22 + flicker, flicker)}
    plain = noise.group_variances(FREQUENCY, sources, {"f2": ("xdut.xf2",)})
    filtered = noise.group_variances(FREQUENCY, sources, {"f2": ("xdut.xf2",)}, 14e-6)
    one = noise.sampled_variance(FREQUENCY, 1e-22 + flicker, flicker, 14e-6)
    assert filtered["f2"] == pytest.approx(2 * one, rel=1e-12)
    assert filtered["f2"] < 0.9 * plain["f2"]


def test_parts_that_miss_the_whole_raise():
    noise.check_sum([1.0, 2.0], 3.0)
    noise.check_sum([2.0, 1.0], 3.03)
    with pytest.raises(ValueError):
        noise.check_sum([1.0, 2.0], 6.0)
    with pytest.raises(ValueError):
        noise.check_sum([1.0, 2.0], 1.5)
    with pytest.raises(ValueError):
        noise.check_sum([1.0], 0.0)


SCHEMATIC_CORE = """.subckt cds_core in out vdd vss
xota inp inn outp outn cmfb nbias pbias ncas pcas vdd vss cds_ota
xsep inn fbp ph1e_en ph1e_enb vdd vss tgate
.ends
"""
DRAWN_CORE = """.subckt cds_core in out vdd vss
X0 bg3 g3_en linep vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X1 outp vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
"""


def test_core_schematic_and_extraction_told_apart():
    assert noise.core_is_drawn(DRAWN_CORE) is True
    assert noise.core_is_drawn(SCHEMATIC_CORE) is False
    assert noise.core_is_drawn(".subckt other a b\nX0 a b x\n.ends\n" + DRAWN_CORE) is True


def test_missing_core_fails():
    with pytest.raises(ValueError):
        noise.core_is_drawn(".subckt cds_ota a b\n.ends\n")
    with pytest.raises(ValueError):
        noise.core_is_drawn("")


def test_frozen_charge_weights_follow_the_bank():
    lines, control = noise.frozen_charge("xdut.xcore", "xdut.cr", 4, "1.62", probe="1e5", units=8)
    assert "icr 0 xdut.cr dc 0 ac 0" in lines
    assert "e_node frozen line xdut.xcore.inn xdut.xcore.inp -10" in lines
    assert "let unit_over_cf = bank_over_cf/4" in control
    assert "let gain_quad = 4*unit_over_cf" in control
    assert "let gain_line = -8*unit_over_cf" in control
    assert control.count("ac lin 1 1e5 1e5") == 2
    assert "alter vq_ph1e dc=1.62" in control
    # the weights are set only after both AC runs have measured them
    assert control.index("alter e_node gain=$&gain_node") > control.index("let total_over_cf = 1/plate_share")
