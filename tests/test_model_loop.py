from pathlib import Path

import numpy as np
import pytest

from model import blocks, loop, netlist, network
from model.network import ModelError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent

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


def test_droop_of_a_long_run():
    assert loop.droop(1e6, 14.4e-9) == pytest.approx(1 - np.exp(-2 * np.pi * 14.4e-3), rel=1e-9)
    assert loop.droop(1e6, 14.4e-9) == pytest.approx(0.0864, abs=5e-4)


# a slow state near 0.45 MHz with a dc loop gain of 1200, around 1600 ohm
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


def test_state_refuses_a_sign_slip_or_a_missing_value():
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


def test_block_offset_of_the_pair_alone_and_with_a_node_current():
    sigma, terms = loop.block_offset(0.3e-3, {}, 2e-6)
    assert sigma == pytest.approx(np.sqrt(2) * 0.3e-3, rel=1e-12)
    # 2 nA on one integrator node is 2 nA / 2 uS = 1 mV at the sense, drawn on both sides
    sigma, terms = loop.block_offset(0.3e-3, {"pull": 2e-9}, 2e-6)
    assert terms["pull"] == pytest.approx(np.sqrt(2) * 1e-3, rel=1e-12)
    assert sigma == pytest.approx(np.sqrt(2 * 0.3e-3 ** 2 + 2 * 1e-3 ** 2), rel=1e-12)
    with pytest.raises(ModelError):
        loop.block_offset(0.3e-3, {}, 0.0)


def test_loop_block_devices_from_its_schematic():
    ocl = blocks.ocl_devices(ROOT / "cells" / "ocl.spice")
    assert ocl["xcip"]["capacitance"] == pytest.approx(26 * 26 * 1.5e-15, rel=1e-9)
    assert ocl["xsa"] == {"model": "sg13_lv_nmos", "area": pytest.approx(150.0)}
    assert ocl["xsla"]["model"] == "sg13_lv_pmos"
    with pytest.raises(ModelError):
        blocks.ocl_devices(CASES / "model_coils.spice")


def sink_and_diode(side, sink_width="4u", diode_width="2u", length="0.5u"):
    gate = "ocp" if side == "main" else "ocn"
    return [{"role": "sink", "side": side, "path": f"xsink_{side}", "model": "sg13_lv_nmos",
             "parameters": {"w": sink_width, "l": length}},
            {"role": "diode", "side": side, "path": f"xdiode_{gate}", "model": "sg13_lv_nmos",
             "parameters": {"w": diode_width, "l": length}}]


def test_mirror_ratio_of_the_drawn_devices():
    assert blocks.mirror_ratio(sink_and_diode("main") + sink_and_diode("replica")) == pytest.approx(2.0)
    with pytest.raises(ModelError):
        blocks.mirror_ratio(sink_and_diode("main") + sink_and_diode("replica", sink_width="8u"))
    with pytest.raises(ModelError):
        blocks.mirror_ratio(sink_and_diode("main") + sink_and_diode("replica", length="1u")[:1]
                            + sink_and_diode("replica")[1:])


def test_the_drawn_core_has_its_mirror_diodes():
    devices = netlist.core_devices(CASES / "core_mirror.spice")
    assert blocks.mirror_ratio(devices) == pytest.approx(2.0)


def test_loop_deck_holds_the_state():
    ocl = blocks.ocl_devices(ROOT / "cells" / "ocl.spice")
    devices = sink_and_diode("main") + sink_and_diode("replica")
    slow = blocks.loop_deck(Path("header.lib"), Path("cells.spice"), ROOT, devices, ocl)
    assert "vstate_fast xdut.xocl.tfast 0 dc {vdd}" in slow
    assert "vstate_mid xdut.xocl.tmid 0 dc {vdd}" in slow
    middle = blocks.loop_deck(Path("header.lib"), Path("cells.spice"), ROOT, devices, ocl, state="middle")
    assert "vstate_fast xdut.xocl.tfast 0 dc {vdd}" in middle
    assert "vstate_mid xdut.xocl.tmid 0 dc 0" in middle
    assert "vsupply vdd 0 dc {vdd}" in slow


def write_block_run(folder, devices, ocl, sink_gm=100e-6, chain=2.2, sign=1.0):
    s = 2j * np.pi * FREQUENCY
    integ = 20e-6 / (1 + s / (2 * np.pi * 3e6)) / (s * ocl["xcip"]["capacitance"] + K_SLOW / 1200)
    gates = sign * chain * integ
    rows = ["frequency frequency sense sense integ integ gates gates"]
    for f, i, g in zip(FREQUENCY, integ, gates):
        rows.append(f"{f:.9e} 0 1 0 {i.real:.9e} {i.imag:.9e} {g.real:.9e} {g.imag:.9e}")
    (folder / "loop_block.txt").write_text("\n".join(rows) + "\n")
    printed = []
    for device in devices:
        if device["role"] == "sink":
            printed += [f"{blocks.mos_name(device, blocks.LOOP_CORE)}[gm] = {sink_gm:.6e}",
                        f"{blocks.mos_name(device, blocks.LOOP_CORE)}[ids] = 5e-06"]
    for instance in blocks.ocl_instances():
        printed += [f"{blocks.ocl_name(instance, ocl)}[gm] = 1e-06", f"{blocks.ocl_name(instance, ocl)}[ids] = 1e-07"]
    (folder / "loop_op.txt").write_text("\n".join(printed) + "\n")


def test_loop_fit_from_a_block_run(tmp_path):
    ocl = blocks.ocl_devices(ROOT / "cells" / "ocl.spice")
    devices = sink_and_diode("main") + sink_and_diode("replica")
    write_block_run(tmp_path, devices, ocl)
    state = blocks.fit_loop(tmp_path, devices, ocl)
    # each gate difference moves each sink by half of it: (100 + 100) / 2 uS x 2.2 = 0.22 mA/V
    assert state["n"] / state["r"] == pytest.approx(0.22e-3, rel=1e-6)
    assert state["n"] == pytest.approx(2.0)
    assert state["gm"] == pytest.approx(20e-6, rel=0.01)
    assert state["leak"] == pytest.approx(K_SLOW / 1200, rel=0.01)
    write_block_run(tmp_path, devices, ocl, sign=-1.0)
    with pytest.raises(ModelError):
        blocks.fit_loop(tmp_path, devices, ocl)
    write_block_run(tmp_path, devices, ocl)
    (tmp_path / "loop_op.txt").write_text("@n.xdut.xocl.xsa.nsg13_lv_nmos[gm] = 1e-06\n")
    with pytest.raises(ModelError):
        blocks.fit_loop(tmp_path, devices, ocl)
