import math

import numpy as np
import pytest

from carmine import model

SWEEP = np.linspace(0.7, 1.3, 61)


def linear(slope, offset=0.0):
    return model.Transfer(SWEEP, slope * (SWEEP - 1.2) + 1.2 + offset)


def ideal_chain(f1=1.0, f2=1.0, hold=1.0, share=1.0, stage=None, reset_store=None):
    """A chain of linear blocks; reset_store gives Cr its own (hold, share) slopes and offsets."""
    hold_cr, share_cr = reset_store or ((hold, 0.0), (share, 0.0))
    return model.Chain(f1=linear(f1), f2=linear(f2), hold_cb=linear(hold), share_cb=linear(share),
                       hold_cr=linear(*hold_cr), share_cr=linear(*share_cr),
                       hold_cs=linear(hold), share_cs=linear(share),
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


def test_level_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        linear(1.0)(1.35)


def test_secant_needs_two_levels():
    with pytest.raises(ValueError):
        linear(1.0).secant(1.0, 1.0)


# CHAIN GAIN

def test_chain_gain_is_the_product_of_its_blocks():
    chain = ideal_chain(f1=0.999, f2=0.998, hold=0.996, share=0.994, stage={8: 8.2, 1: 1.0, 2: 2.0, 4: 4.0})
    expected = 0.999 * 0.996 * 0.994 * 0.998 * 0.996 * 0.994 * 0.998 * 8.2
    assert chain.gain(8) == pytest.approx(expected, rel=1e-9)
    assert chain.gain_error_pct(8) == pytest.approx((expected / 8 - 1) * 100, rel=1e-9)


def test_terms_name_each_pass():
    terms = ideal_chain(f1=0.5, f2=0.9).terms(1)
    assert list(terms) == ["f1", "hold_cb", "share_cb", "f2_copy", "hold_cs", "share_cs", "f2_read", "stage"]
    assert terms["f1"] == pytest.approx(0.5)
    assert terms["f2_copy"] == pytest.approx(0.9)
    assert terms["f2_read"] == pytest.approx(0.9)


def test_stage_gain_twice_too_high_is_seen():
    chain = ideal_chain(stage={8: 16.0})
    assert chain.gain_error_pct(8) == pytest.approx(100.0)


def chain_of(f1, f2, hold, share, stage):
    return model.Chain(f1=f1, f2=f2, hold_cb=hold, share_cb=share, hold_cr=hold, share_cr=share,
                       hold_cs=hold, share_cs=share, stage=stage)


def test_offsets_drop_out_of_the_gain():
    shifted = chain_of(linear(0.99, 0.02), linear(0.98, -0.03), linear(1.0, -0.004), linear(0.995, 0.01), {4: 4.0})
    plain = chain_of(linear(0.99), linear(0.98), linear(1.0), linear(0.995), {4: 4.0})
    assert shifted.gain(4) == pytest.approx(plain.gain(4), rel=1e-6)


def test_gain_follows_cs_not_cr():
    chain = ideal_chain(reset_store=((0.5, 0.0), (0.5, 0.0)))
    assert chain.gain(8) == pytest.approx(8.0)


def test_offset_from_the_cr_and_cs_paths():
    # Cr holds 1 mV low: the dark output is the stage gain times -1 mV, referred back by the chain gain.
    chain = ideal_chain(reset_store=((1.0, -0.001), (1.0, 0.0)))
    assert chain.offset(8) == pytest.approx(-0.001)
    assert ideal_chain().offset(8) == pytest.approx(0.0, abs=1e-12)


def test_swapped_stage_outputs_give_a_negative_gain():
    chain = ideal_chain(stage={2: -2.0})
    assert chain.gain(2) == pytest.approx(-2.0)
    assert chain.gain_error_pct(2) == pytest.approx(-200.0)


def test_missing_stage_setting_fails():
    with pytest.raises(KeyError):
        ideal_chain(stage={8: 8.0}).gain(1)


# LINEARITY

def test_linear_chain_has_no_deviation():
    steps, deviation = ideal_chain(f1=0.99).linearity(1)
    assert steps[-1] == pytest.approx(0.4)
    assert np.max(np.abs(deviation)) < 1e-9


def test_square_law_follower_deviation():
    # y = x - k (1.2 - x)^2: over a step t the output is k t^2 away from a line; after a least-squares fit
    # the residual of t^2 on [0, T] peaks at T^2 / 6 at the ends.
    k = 0.05
    f1 = model.Transfer(SWEEP, SWEEP - k * (1.2 - SWEEP) ** 2)
    chain = chain_of(f1, linear(1.0), linear(1.0), linear(1.0), {1: 1.0})
    steps, deviation = chain.linearity(1, points=201)
    expected = k * 0.4 ** 2 / 6 / model.OUTPUT_SWING * 100
    assert np.max(np.abs(deviation)) == pytest.approx(expected, rel=0.02)


# STAGE

def test_stage_gain_with_finite_ota_gain():
    assert model.stage_gain(8, 1.0, 1000.0) == pytest.approx(8 * (1000 / 9) / (1 + 1000 / 9))
    assert model.stage_gain(8, 1.0, 1e12) == pytest.approx(8.0)


def test_stage_gain_needs_a_positive_ota_gain():
    with pytest.raises(ValueError):
        model.stage_gain(8, 1.0, 0.0)


# OFFSET, NOISE, FPN, PHOTON TRANSFER

def test_offset_referred_to_the_pixel():
    assert model.offset_referred([4e-3, -2e-3], 8.0) == pytest.approx(0.25e-3)
    with pytest.raises(ValueError):
        model.offset_referred([1e-3], 0.0)


def test_readout_noise_adds_six_variances():
    variances = [1e-8, 1e-8, 1e-8, 1e-8, 0.0, 0.0]
    assert model.readout_noise(variances, 2.0) == pytest.approx(math.sqrt(4e-8) / 2)
    with pytest.raises(ValueError):
        model.readout_noise(variances[:5], 1.0)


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


def test_full_well_at_each_setting():
    capacitance = 20e-15
    assert model.full_well_electrons(1, capacitance) == pytest.approx(0.4 * capacitance / model.ELECTRON)
    assert model.full_well_electrons(8, capacitance) == pytest.approx(0.15 * capacitance / model.ELECTRON)


def test_level_outside_the_sweep_is_out_of_range():
    # A transfer follower 0.2 V off puts Cs above the 1.3 V top of the sweeps
    chain = chain_of(linear(1.0), linear(1.0, 0.2), linear(1.0), linear(1.0), {8: 8.0})
    with pytest.raises(model.OutOfRange):
        chain.path(1.2)
    assert issubclass(model.OutOfRange, ValueError)


def test_signal_levels_of_gain_8():
    assert model.signal_levels(8) == pytest.approx((1.17, 1.08))
