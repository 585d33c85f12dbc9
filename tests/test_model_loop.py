import numpy as np
import pytest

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
