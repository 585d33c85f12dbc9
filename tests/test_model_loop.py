import numpy as np
import pytest
from scipy.optimize import brentq

from model import loop, network
from model.network import ModelError

FREQUENCY = np.logspace(2, 9, 701)


def high_pass(corner):
    return 10 * np.log10((FREQUENCY / corner) ** 2 / (1 + (FREQUENCY / corner) ** 2))


@pytest.mark.parametrize("corner", [2e5, 1e6])
def test_low_corner_of_a_single_pole_high_pass(corner):
    assert network.low_corner(FREQUENCY, high_pass(corner)) == pytest.approx(corner, rel=0.005)


@pytest.mark.parametrize("frequency, magnitude", [
    (FREQUENCY[::-1], high_pass(1e6)),
    (FREQUENCY, np.where(FREQUENCY < 1e5, np.nan, high_pass(1e6))),
    (FREQUENCY[:-1], high_pass(1e6)),
    (FREQUENCY, np.zeros(FREQUENCY.size)),
])
def test_low_corner_refuses_bad_input(frequency, magnitude):
    with pytest.raises(ModelError):
        network.low_corner(frequency, magnitude)


def integrator_case(a0=150.0, f0=1.5e4, fp=3e6, sign=1.0):
    s = 2j * np.pi * FREQUENCY
    return sign * loop.integrator(s, a0, 2 * np.pi * f0, 2 * np.pi * fp)


def test_integrator_fit_returns_its_constants():
    found = loop.fit_integrator(FREQUENCY, integrator_case())
    assert found["a0"] == pytest.approx(150, rel=0.01)
    assert found["w0"] / (2 * np.pi) == pytest.approx(1.5e4, rel=0.01)
    assert found["wp"] / (2 * np.pi) == pytest.approx(3e6, rel=0.01)


def test_integrator_fit_refuses_a_sign_slip_and_a_short_record():
    with pytest.raises(ModelError):
        loop.fit_integrator(FREQUENCY, integrator_case(sign=-1.0))
    with pytest.raises(ModelError):
        loop.fit_integrator(FREQUENCY[:4], integrator_case()[:4])


def test_integrator_fit_refuses_a_transfer_of_another_shape():
    s = 2j * np.pi * FREQUENCY
    # a resonance inside the band
    w = 2 * np.pi * 1e5
    transfer = integrator_case() * w ** 2 / (s ** 2 + s * w / 5 + w ** 2) * (1 + s / (2 * w))
    with pytest.raises(ModelError):
        loop.fit_integrator(FREQUENCY, transfer)


def test_a_pure_integrator_around_a_flat_transimpedance_gives_its_crossover():
    # T = gs Z a0 w0 / s above w0, so the corner sits where T = 1
    params = {"gs": 50e-6, "a0": 1e6, "w0": 2 * np.pi * 1.0, "wp": 2 * np.pi * 1e9}
    z = np.full(FREQUENCY.size, 2000.0 + 0j)
    expected = 50e-6 * 2000.0 * 1e6 * 1.0
    assert loop.high_pass_corner(FREQUENCY, params, z) == pytest.approx(expected, rel=0.01)
    # twice the sink transconductance doubles the corner
    params["gs"] = 100e-6
    assert loop.high_pass_corner(FREQUENCY, params, z) == pytest.approx(2 * expected, rel=0.01)


def test_droop_of_a_long_run():
    assert loop.droop(1e6, 14.4e-9) == pytest.approx(1 - np.exp(-2 * np.pi * 14.4e-3), rel=1e-9)
    assert loop.droop(1e6, 14.4e-9) == pytest.approx(0.0864, abs=5e-4)


def test_residual_leftover_falls_with_the_loop_gain():
    params = {"gs": 100e-6, "a0": 99.0}
    found = loop.residual(params, 2000.0, 10e-6, 2e-3)
    assert found["loop_dc_gain"] == pytest.approx(19.8)
    assert found["leftover_ua"] == pytest.approx(10 / 20.8, rel=1e-6)
    assert found["offset_sigma_ua"] == pytest.approx(1.0)


def test_sense_offset_of_the_pair_alone_and_with_a_load():
    coefficients = {"nmos_vt": 3.9e-3, "pmos_vt": 2.2e-3}
    areas = {"pair": 200.0, "load": 100.0, "mirror": 25.0, "pull": 50.0}
    quiet = {"pair_gm": 1e-5, "load_gm": 0.0, "mirror_gm": 0.0, "pull_gm": 0.0,
             "mirror_ids": 0.25e-6, "load_ids": 1e-6}
    sigma, terms = loop.sense_offset(quiet, areas, coefficients)
    # one device's step is 3.9 mV um over 14.1 um; two devices
    assert sigma == pytest.approx(np.sqrt(2) * 3.9e-3 / np.sqrt(200), rel=1e-9)
    loaded = dict(quiet, load_gm=0.5e-5)
    sigma_loaded, terms = loop.sense_offset(loaded, areas, coefficients)
    assert terms["load"] == pytest.approx(np.sqrt(2) * 2.2e-3 / 10 * 0.5, rel=1e-9)
    assert sigma_loaded > sigma


def test_loop_block_areas_are_read_from_its_schematic():
    from model import blocks
    from pathlib import Path
    areas = blocks.ocl_areas(Path(__file__).resolve().parent.parent / "cells" / "ocl.spice")
    assert areas["pair"] == pytest.approx(200.0)
    with pytest.raises(ModelError):
        blocks.ocl_areas(Path(__file__).resolve().parent / "cases" / "model_coils.spice")


# second revision: slow state near 0.45 MHz with a dc loop gain of 1200, around 1600 ohm
Z_FLAT = 1600.0
K_SLOW = 20e-6 * 2 * Z_FLAT / 4.5e3


def slow_state(**changes):
    return dict({"gm": 20e-6, "c": 5e-12, "leak": K_SLOW / 1200, "n": 2, "r": 4.5e3}, **changes)


def flat(frequency=FREQUENCY):
    return np.full(frequency.size, Z_FLAT + 0j)


def test_flat_corner_known_answer_and_the_numeric_corner():
    g = K_SLOW / 1200
    expected = np.sqrt((g + K_SLOW) ** 2 - 2 * g ** 2) / (2 * np.pi * 5e-12)
    assert expected == pytest.approx(452.7e3, rel=1e-3)
    assert loop.flat_corner(slow_state(), Z_FLAT) == pytest.approx(expected, rel=1e-9)
    assert loop.state_high_pass_corner(FREQUENCY, slow_state(), flat()) == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("changes, ratio", [({"n": 4}, 2.0), ({"r": 9e3}, 0.5), ({"c": 10e-12}, 0.5),
                                            ({"gm": 40e-6}, 2.0)])
def test_flat_corner_scales_with_each_parameter(changes, ratio):
    base = loop.state_high_pass_corner(FREQUENCY, slow_state(), flat())
    # the leak is held, so the scaling is exact to the leak's 1/1200 share
    assert loop.state_high_pass_corner(FREQUENCY, slow_state(**changes), flat()) / base == \
        pytest.approx(ratio, rel=0.005)


def test_a_leak_as_large_as_the_loop_gain():
    state = slow_state(leak=K_SLOW)
    expected = np.sqrt(2) * K_SLOW / (2 * np.pi * 5e-12)
    assert loop.flat_corner(state, Z_FLAT) == pytest.approx(expected, rel=1e-9)
    assert loop.state_high_pass_corner(FREQUENCY, state, flat()) == pytest.approx(expected, rel=0.005)
    with pytest.raises(ModelError):
        loop.flat_corner(slow_state(leak=3 * K_SLOW), Z_FLAT)


def test_state_residual_known_answer():
    found = loop.state_residual(slow_state(), Z_FLAT, 10e-6, 3.5e-6, 0.5e-3)
    assert found["loop_dc_gain"] == pytest.approx(1200, rel=1e-9)
    assert found["leftover_ua"] == pytest.approx(13.5 / 1201, rel=1e-9)
    assert found["offset_sigma_ua"] == pytest.approx(0.3125, rel=1e-9)
    swapped = loop.state_residual(slow_state(), Z_FLAT, 3.5e-6, 10e-6, 0.5e-3)
    assert swapped["leftover_ua"] == pytest.approx(found["leftover_ua"], rel=1e-12)
    doubled = loop.state_residual(slow_state(n=4), Z_FLAT, 10e-6, 3.5e-6, 0.5e-3)
    assert doubled["leftover_ua"] == pytest.approx(13.5 / 2401, rel=1e-9)


def test_fast_state_crossover_and_margin():
    # gm for K / (2 pi C) = 20 MHz; a sense pole at 100 MHz takes atan(w_c / wp) of the margin
    gm = 20e6 * 2 * np.pi * 5e-12 * 4.5e3 / (2 * Z_FLAT)
    frequency = np.logspace(4, 10, 1201)
    found, margin = loop.crossover(frequency, slow_state(gm=gm), flat(frequency))
    assert found == pytest.approx(20e6, rel=0.005)
    assert margin == pytest.approx(90, abs=0.5)
    pole = 2 * np.pi * 100e6
    found, margin = loop.crossover(frequency, slow_state(gm=gm, wp=pole), flat(frequency))
    # |T| = 1 where w sqrt(1 + (w / wp)^2) = K / C
    w = brentq(lambda w: w * np.sqrt(1 + (w / pole) ** 2) - 2 * np.pi * 20e6, 1e6, 1e9)
    assert found == pytest.approx(w / (2 * np.pi), rel=0.005)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(w / pole)), abs=0.5)


def test_state_refuses_a_sign_slip_or_a_missing_value():
    with pytest.raises(ModelError):
        loop.crossover(FREQUENCY, slow_state(), -flat())
    for changes in ({"gm": -20e-6}, {"leak": 0.0}, {"r": float("nan")}, {"wp": 0.0}):
        with pytest.raises(ModelError):
            loop.flat_corner(slow_state(**changes), Z_FLAT)
    state = slow_state()
    del state["n"]
    with pytest.raises(ModelError):
        loop.state_high_pass_corner(FREQUENCY, state, flat())


def test_state_fitted_from_the_block_transfer():
    s = 2j * np.pi * FREQUENCY
    wp = 2 * np.pi * 3e6
    transfer = 20e-6 / (1 + s / wp) / (s * 5e-12 + K_SLOW / 1200)
    found = loop.fit_state(FREQUENCY, transfer, 5e-12, 2, 4.5e3)
    assert found["gm"] == pytest.approx(20e-6, rel=0.01)
    assert found["leak"] == pytest.approx(K_SLOW / 1200, rel=0.01)
    assert found["wp"] == pytest.approx(wp, rel=0.01)
    # a capacitance 10 % off leaves the corner where it was
    skewed = loop.fit_state(FREQUENCY, transfer, 5.5e-12, 2, 4.5e3)
    assert loop.flat_corner(skewed, Z_FLAT) == pytest.approx(loop.flat_corner(found, Z_FLAT), rel=1e-6)
    with pytest.raises(ModelError):
        loop.fit_state(FREQUENCY, -transfer, 5e-12, 2, 4.5e3)
