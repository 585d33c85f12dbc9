from pathlib import Path

import numpy as np
import pytest

from docgen import sensitivity
from model import blocks, netlist, network, receiver
from model.network import ModelError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(6, 11, 4000)

# fitted at tt on the extracted core, rounded
TT = {
    "gm": 27.65e-3, "go": 3.03e-3, "rf": 651.6, "cin": 105.5e-15, "cout": 180.6e-15, "cgd": 49.6e-15,
    "cpd": 150e-15, "rpd": 20.0, "gm_pa": 11.1e-3, "cgd_pa": 45.8e-15, "rl": 336.0, "c1": 76.4e-15,
    "c2": 40.7e-15, "cb": 241.3e-15, "g1": 0.567e-3, "l1": 6e-9, "l2": 3e-9,
    "r1": 2 * np.pi * 4e9 * 6e-9 / 8, "r2": 2 * np.pi * 4e9 * 3e-9 / 8,
}


def nodal(frequency, elements, nodes, drive, probe):
    """Node voltages of a network of two-terminal admittances, solved directly."""
    index = {name: number for number, name in enumerate(nodes)}
    result = []
    for f in frequency:
        s = 2j * np.pi * f
        matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
        for first, second, admittance in elements:
            y = admittance(s)
            for a, b in ((first, second), (second, first)):
                if a != "gnd":
                    matrix[index[a], index[a]] += y
                    if b != "gnd":
                        matrix[index[a], index[b]] -= y
        current = np.zeros(len(nodes), dtype=complex)
        current[index[drive]] = 1
        result.append(np.linalg.solve(matrix, current)[index[probe]])
    return np.array(result)


def capacitor(value):
    return lambda s: s * value


def resistor(value):
    return lambda s: 1 / value


def inductor(value):
    return lambda s: 1 / (s * value)


def test_shunt_peaking_extends_bandwidth_by_1_85():
    resistance, capacitance = 500.0, 200e-15
    inductance = resistance ** 2 * capacitance / np.sqrt(2)
    z = network.shunt_peaking(2j * np.pi * FREQUENCY, resistance, capacitance, inductance)
    bandwidth, _ = network.bandwidth(FREQUENCY, 20 * np.log10(np.abs(z)), reference=1e6)
    extension = bandwidth * 2 * np.pi * resistance * capacitance
    assert extension == pytest.approx(1.85, rel=0.01)


def test_shunt_peaking_normalized_matches_equation_1():
    resistance, capacitance, m = 300.0, 100e-15, 2.0
    s = 2j * np.pi * FREQUENCY
    direct = network.shunt_peaking(s, resistance, capacitance, resistance ** 2 * capacitance / m)
    normalized = network.shunt_peaking_normalized(s * resistance * capacitance, m)
    assert np.allclose(direct / resistance, normalized, rtol=1e-9)


def bss_nodal(frequency, resistance, c1, c2, l1, l2, cb, r1=0.0, r2=0.0, g1=0.0, ports=(0.0, 0.0, 0.0)):
    # coils as in the project's coil cell: l, then its loss, with a port capacitance at each end
    port_l1, port_l2a, port_l2b = ports
    elements = [
        ("d", "gnd", capacitor(c1)), ("d", "x", resistor(resistance)),
        ("x", "m1", inductor(l1)), ("x", "gnd", capacitor(cb + port_l1)),
        ("d", "m2", inductor(l2)), ("o", "gnd", capacitor(c2 + port_l2b)), ("d", "gnd", capacitor(port_l2a)),
    ]
    nodes = ["d", "x", "o", "m1", "m2"]
    elements.append(("m1", "gnd", resistor(r1)) if r1 else ("m1", "gnd", resistor(1e-9)))
    elements.append(("m2", "o", resistor(r2)) if r2 else ("m2", "o", resistor(1e-9)))
    if g1:
        elements.append(("d", "gnd", resistor(1 / g1)))
    return nodal(frequency, elements, nodes, "d", "o")


def test_bss_matches_nodal_solution_at_the_papers_values():
    elements = network.bss_from_ratios(1.0, 1.0, 8, 2.4, 0.3, 0.4)
    frequency = np.logspace(-2, 1, 300) / (2 * np.pi)
    model = network.bss(2j * np.pi * frequency, **elements)
    direct = bss_nodal(frequency, **elements)
    assert np.max(np.abs(model / direct - 1)) < 0.01
    equation = network.bss_normalized(2j * np.pi * frequency, 8, 2.4, 0.3, 0.4)
    assert np.max(np.abs(equation / direct - 1)) < 0.01


def test_bss_matches_nodal_solution_at_the_projects_values():
    port = 2.5e-6  # per henry at each end
    frequency = np.logspace(7, 10.5, 300)
    direct = bss_nodal(frequency, 336.0, 60e-15, 25e-15, 6e-9, 3e-9, 220e-15, r1=18.85, r2=9.42, g1=0.5e-3,
                       ports=(port * 6e-9, port * 3e-9, port * 3e-9))
    model = network.bss(2j * np.pi * frequency, 336.0, 60e-15 + port * 3e-9, 25e-15 + port * 3e-9, 6e-9, 3e-9,
                        220e-15 + port * 6e-9, r1=18.85, r2=9.42, g1=0.5e-3)
    assert np.max(np.abs(model / direct - 1)) < 0.01


def test_bss_paper_case_extends_bandwidth_about_four_times():
    frequency = np.logspace(-2, 1.5, 4000) / (2 * np.pi)
    response = network.bss_normalized(2j * np.pi * frequency, 8, 2.4, 0.3, 0.4)
    bandwidth, peaking = network.bandwidth(frequency, 20 * np.log10(np.abs(response)), reference=frequency[1])
    assert bandwidth * 2 * np.pi == pytest.approx(3.92, rel=0.01)
    assert peaking < 0.1


def test_tia_low_frequency_gain_and_input_resistance():
    gm, go, rf = 20e-3, 2e-3, 600.0
    z, z_in = network.tia_response(np.array([2j * np.pi * 1e3]), gm, go, rf, 100e-15, 100e-15, 10e-15, 150e-15, 20.0)
    a = gm / go
    assert z[0].real == pytest.approx(-(gm * rf - 1) / (gm + go), rel=1e-4)
    assert z_in[0].real == pytest.approx((rf + 1 / go) / (1 + a), rel=1e-4)
    assert z[0].real < 0


def test_tia_nodes_agree_with_the_response():
    s = 2j * np.pi * FREQUENCY
    terms = {name: TT[name] for name in ("gm", "go", "rf", "cin", "cout", "cgd")}
    z, _ = network.tia_response(s, **terms, cpd=TT["cpd"], rpd=TT["rpd"])
    # the photocurrent enters through the photodiode's series resistor
    _, v_out = network.tia_nodes(s, **terms, cpd=0.0, rpd=TT["rpd"], current_in=1, current_out=0)
    low = FREQUENCY < 2e6
    assert np.allclose(z[low], v_out[low], rtol=1e-3)


def single_pole(corner):
    return -10 * np.log10(1 + (FREQUENCY / corner) ** 2)


@pytest.mark.parametrize("corner", [1e9, 2e9])
def test_bandwidth_of_a_single_pole(corner):
    bandwidth, peaking = network.bandwidth(FREQUENCY, single_pole(corner), reference=1e6)
    assert bandwidth == pytest.approx(corner, rel=0.005)
    assert peaking == pytest.approx(0.0, abs=1e-6)


def test_peaking_of_a_second_order_response():
    q, corner = 1.0, 1e9
    s = 1j * FREQUENCY / corner
    response = 1 / (1 + s / q + s ** 2)
    _, peaking = network.bandwidth(FREQUENCY, 20 * np.log10(np.abs(response)), reference=1e6)
    expected = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q ** 2)))
    assert peaking == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("first, second", [(0.5, 2.0), (2.0, 0.5)])
def test_peaking_takes_the_larger_bump_in_either_order(first, second):
    magnitude = single_pole(50e9)
    magnitude = magnitude + first * np.exp(-np.log(FREQUENCY / 1e9) ** 2 / 0.01)
    magnitude = magnitude + second * np.exp(-np.log(FREQUENCY / 2e9) ** 2 / 0.01)
    _, peaking = network.bandwidth(FREQUENCY, magnitude, reference=1e6)
    assert peaking == pytest.approx(max(first, second), abs=0.05)


@pytest.mark.parametrize("frequency, magnitude", [
    (FREQUENCY[::-1], single_pole(1e9)),
    (FREQUENCY, np.where(FREQUENCY > 5e8, np.nan, single_pole(1e9))),
    (FREQUENCY[:-1], single_pole(1e9)),
    (FREQUENCY, np.zeros(FREQUENCY.size)),
])
def test_bandwidth_refuses_bad_input(frequency, magnitude):
    with pytest.raises(ModelError):
        network.bandwidth(frequency, magnitude, reference=1e6)


def test_bandwidth_refuses_a_reference_outside_the_sweep():
    with pytest.raises(ModelError):
        network.bandwidth(FREQUENCY, single_pole(1e9), reference=1e3)


def test_coils_are_read_by_their_nets():
    found = netlist.coils(CASES / "model_coils.spice")
    assert netlist.coil_between(found, "lp", "vdd")["l"] == pytest.approx(6e-9)
    assert netlist.coil_between(found, "dp", "outp")["l"] == pytest.approx(3e-9)
    assert netlist.coil_between(found, "ln", "vdd")["l"] == pytest.approx(5.5e-9)
    assert netlist.coil_between(found, "dn", "outn")["l"] == pytest.approx(3.5e-9)
    swapped = netlist.coils(CASES / "model_coils.spice", cell="swapped")
    assert netlist.coil_between(swapped, "lp", "vdd")["l"] == pytest.approx(3e-9)
    assert netlist.coil_between(swapped, "dp", "outp")["l"] == pytest.approx(6e-9)


def test_coils_refuse_a_coil_without_inductance_or_a_missing_file():
    with pytest.raises(ModelError):
        netlist.coils(CASES / "model_coils.spice", cell="broken")
    with pytest.raises(ModelError):
        netlist.coils(CASES / "no_such_netlist.spice")
    with pytest.raises(ModelError):
        netlist.coil_between(netlist.coils(CASES / "model_coils.spice"), "lp", "outp")


@pytest.mark.parametrize("text, expected", [("6n", 6e-9), ("3.5N", 3.5e-9), ("20", 20.0), ("2meg", 2e6), ("150f", 150e-15)])
def test_values_with_suffixes(text, expected):
    assert netlist.value(text) == pytest.approx(expected)


def test_value_refuses_garbage():
    with pytest.raises(ModelError):
        netlist.value("six")


def test_core_devices_of_the_schematic_have_every_role():
    devices = netlist.core_devices(Path(__file__).parent.parent / "cells" / "core.spice")
    roles = {(device["role"], device["side"]) for device in devices}
    for role in ("m1", "pmos_source", "rd", "rf", "pair", "rl", "header"):
        assert (role, "main") in roles and (role, "replica") in roles
    m1 = [device for device in devices if device["role"] == "m1" and device["side"] == "main"]
    assert {device["path"] for device in m1} == {"xmain.xm1a", "xmain.xm1b"}


def test_noise_groups_sum_the_sources_by_role():
    devices = [{"path": "x1", "role": "rf"}, {"path": "x2", "role": "m1"}]
    total, groups = blocks.noise_groups(CASES, "model_noise.txt", devices)
    width = blocks.NOISE_BAND[1] - blocks.NOISE_BAND[0]
    assert total == pytest.approx(25e-16 / width)
    assert groups["rf"] == pytest.approx(9e-16 / width)
    assert groups["m1"] == pytest.approx(16e-16 / width)


@pytest.mark.parametrize("name", ["model_noise_garbled.txt", "model_noise_short.txt", "no_such_listing.txt"])
def test_noise_groups_refuse_bad_listings(name):
    with pytest.raises(Exception) as caught:
        blocks.noise_groups(CASES, name, [{"path": "x1", "role": "rf"}, {"path": "x2", "role": "m1"}])
    assert caught.type.__name__ in ("ModelError", "MeasureError")


def test_band_needs_three_points():
    with pytest.raises(ModelError):
        blocks.band(np.array([1e6, 2e6]), np.array([1.0, 2.0]), 1e6, 2e6)


def test_model_response_at_tt():
    figures = receiver.figures(TT)
    assert figures["tz_dbohm"] == pytest.approx(65.2, abs=0.2)
    assert 3.5 < figures["bw_ghz"] < 4.1
    # rises with photocurrent
    assert receiver.response([1e6], TT)[0].real > 0


def test_waveform_settles_to_the_dc_transimpedance_and_keeps_its_sign():
    bits = [0] * 40 + [1] * 40
    time, output = receiver.waveform(TT, bits, 200e-12, 20e-6)
    dc = receiver.response([1e6], TT)[0].real
    per_bit = len(output) // len(bits)
    assert output[79 * per_bit] == pytest.approx(20e-6 * dc, rel=0.02)
    assert output[39 * per_bit] == pytest.approx(0.0, abs=0.02 * 20e-6 * dc)


def test_prbs15_has_its_period_and_balance():
    bits = sensitivity.prbs15(2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert bits[:32767].sum() == 16384


def test_q_factor_and_error_ratio_agree():
    assert sensitivity.q_for(1e-12) == pytest.approx(7.034, rel=1e-3)
    assert sensitivity.ber_for(sensitivity.q_for(1e-3)) == pytest.approx(1e-3, rel=1e-6)


def test_sensitivity_doubles_with_twice_the_noise_current():
    quiet = dict(TT, noise_m1=1e-22, noise_pmos=1e-22, noise_rd=1e-23, noise_rf=2.5e-23, noise_pa=4e-22)
    loud = {name: (value * 4 if name.startswith("noise_") else value) for name, value in quiet.items()}
    bits = sensitivity.prbs15(1000)
    first = sensitivity.sensitivity(quiet, bits)
    second = sensitivity.sensitivity(loud, bits)
    assert second["in_rms_ua"] == pytest.approx(2 * first["in_rms_ua"], rel=1e-6)
    assert second["sensitivity_ua"] == pytest.approx(2 * first["sensitivity_ua"], rel=1e-6)


@pytest.mark.parametrize("text", ["{not json", None])
def test_sensitivity_refuses_a_garbled_or_missing_parameter_file(tmp_path, text):
    path = tmp_path / "params.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError):
        sensitivity.load(path)
