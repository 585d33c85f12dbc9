"""The whole receiver from the block parameters: response, noise, supply ripple, offset, eye."""

import numpy as np
from scipy.signal import fftconvolve

from model import network

BOLTZMANN = 1.380649e-23


def tia_terms(params):
    return {name: params[name] for name in ("gm", "go", "rf", "cin", "cout", "cgd")}


def postamp_gm(s, params):
    # the pair's gate-drain capacitance feeds forward against gm
    return -(params["gm_pa"] - s * params["cgd_pa"])


def drain_network(params):
    return {
        "resistance": params["rl"], "c1": params["c1"], "c2": params["c2"],
        "l1": params["l1"], "l2": params["l2"], "cb": params["cb"],
        "r1": params["r1"], "r2": params["r2"], "g1": params["g1"],
    }


def miller(s, params):
    """Post-amplifier input admittance added at a TIA output beyond its own Cout.

    Cgd of the pair sees the gain to its drain, which the bridged-shunt-series
    network shapes, so the TIA's output pole moves with the peaking network.
    """
    gain_to_drain = postamp_gm(s, params) * network.bss_drain(s, **drain_network(params)) / 2
    return s * params["cgd_pa"] * (1 - gain_to_drain)


def loaded_tia(s, params):
    terms = tia_terms(params)
    load = miller(s, params)
    # fold the frequency-dependent load into go and cout at each frequency
    terms["go"] = params["go"] + load.real
    terms["cout"] = params["cout"] + load.imag / s.imag
    return terms


def response(frequency, params):
    """Differential transimpedance (outp - outn over the photocurrent), complex, ohm."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    z_tia, _ = network.tia_response(s, **loaded_tia(s, params), cpd=params["cpd"], rpd=params["rpd"])
    z_out = network.bss(s, **drain_network(params))
    # the pair turns vt - vr into a drain current difference; each half sees the network
    return z_tia * postamp_gm(s, params) * z_out


def figures(params, start=10e6, stop=30e9, points=2000):
    frequency = np.logspace(np.log10(start), np.log10(stop), points)
    magnitude = 20 * np.log10(np.abs(response(frequency, params)))
    bandwidth, peaking = network.bandwidth(frequency, magnitude)
    return {
        "tz_dbohm": float(np.interp(np.log(100e6), np.log(frequency), magnitude)),
        "bw_ghz": bandwidth / 1e9,
        "peak_db": peaking,
    }


def noise(params, start=10e6, stop=4e9, points=400):
    """Output noise of both TIAs and the post-amplifier over the 100 MHz transimpedance.

    Each source is a white short-circuit current density from the block noise runs:
    at a TIA output (M1, the PMOS source, RD), across the TIA (Rf), and across the
    drains (the post-amplifier). The replica matches the main TIA, with its dummy network
    in place of the photodiode, so its sources add the same power.
    """
    frequency = np.logspace(np.log10(start), np.log10(stop), points)
    s = 2j * np.pi * frequency
    terms = loaded_tia(s, params)
    pd = {"cpd": params["cpd"], "rpd": params["rpd"]}
    chain = postamp_gm(s, params) * network.bss(s, **drain_network(params))

    # output-node sources of one tia
    _, v_out = network.tia_nodes(s, **terms, **pd, current_in=0, current_out=1)
    output_node = np.abs(v_out * chain) ** 2
    # rf: a current leaving the output for the input
    _, v_rf = network.tia_nodes(s, **terms, **pd, current_in=1, current_out=-1)
    feedback = np.abs(v_rf * chain) ** 2
    drain = np.abs(network.bss(s, **drain_network(params))) ** 2

    densities = {
        "m1": 2 * params["noise_m1"] * output_node,
        "pmos_source": 2 * params["noise_pmos"] * output_node,
        "rd": 2 * params["noise_rd"] * output_node,
        "rf": 2 * params["noise_rf"] * feedback,
        "postamp": params["noise_pa"] * drain,
    }
    zt_100m = np.abs(response([100e6], params))[0]
    total = sum(densities.values())
    integrated = {name: np.trapezoid(value, frequency) for name, value in densities.items()}
    in_rms = np.sqrt(np.trapezoid(total, frequency)) / zt_100m
    return {
        "in_rms_ua": in_rms * 1e6,
        "shares_pct": {name: 100 * value / sum(integrated.values()) for name, value in integrated.items()},
        "frequency": frequency,
        "input_density": np.sqrt(total) / np.abs(response(frequency, params)),
    }


def ripple(params, start=1e6, stop=1e9, points=200, amplitude=10e-3):
    """Supply ripple at the output referred to the input, in A peak.

    The supply drives short-circuit currents into each TIA's input and output nodes
    (block run with those nodes held); each TIA turns them into an output voltage, and
    only their difference passes the pair.
    """
    frequency = np.logspace(np.log10(start), np.log10(stop), points)
    s = 2j * np.pi * frequency
    terms = loaded_tia(s, params)
    pd = {"cpd": params["cpd"], "rpd": params["rpd"]}
    supply = {}
    for side in ("main", "replica"):
        current_in = np.interp(frequency, params["supply_frequency"], params[f"supply_in_{side}"])
        current_out = np.interp(frequency, params["supply_frequency"], params[f"supply_out_{side}"])
        _, supply[side] = network.tia_nodes(s, **terms, **pd, current_in=current_in, current_out=current_out)
    difference = supply["main"] - supply["replica"]
    z_tia, _ = network.tia_response(s, **terms, **pd)
    referred = amplitude * np.abs(difference / z_tia)
    return {"frequency": frequency, "referred": referred, "in_ua_pk": float(referred.max() * 1e6),
            "main_v": np.abs(supply["main"]) * amplitude, "replica_v": np.abs(supply["replica"]) * amplitude}


def offset(params, mismatch):
    """Input-referred offset sigma from the threshold and gain-factor mismatch of the blocks.

    The TIA output moves by the threshold step of M1 times A/(1 + A); the PMOS source and
    RD move it by their current step over gm + Go. The pair's offset is referred back to
    the TIA outputs directly. Lengths are left out.
    """
    a = params["gm"] / params["go"]
    current = params["i_m1"]
    terms = {}
    terms["m1_threshold"] = mismatch["m1_vt"] * a / (1 + a)
    terms["m1_gain_factor"] = mismatch["m1_beta"] * current / (params["gm"] + params["go"])
    terms["pmos_threshold"] = mismatch["pmos_vt"] * params["gm_pmos"] / (params["gm"] + params["go"])
    terms["pmos_gain_factor"] = mismatch["pmos_beta"] * params["i_pmos"] / (params["gm"] + params["go"])
    terms["rd"] = mismatch["rd"] * params["i_rd"] / (params["gm"] + params["go"])
    terms["pair_threshold"] = mismatch["pair_vt"]
    terms["pair_gain_factor"] = mismatch["pair_beta"] * params["i_pa"] / params["gm_pa"]
    terms["rl"] = mismatch["rl"] * params["i_pa"] / params["gm_pa"]
    # main against replica doubles each tia term's power
    tia = [name for name in terms if not name.startswith(("pair", "rl"))]
    at_tia_outputs = np.sqrt(sum(2 * terms[name] ** 2 if name in tia else terms[name] ** 2 for name in terms))
    z_tia_dc = abs(network.tia_response(np.array([2j * np.pi * 1e6]), **tia_terms(params),
                                        cpd=params["cpd"], rpd=params["rpd"])[0][0])
    return {"in_ua": at_tia_outputs / z_tia_dc * 1e6, "at_tia_mv": at_tia_outputs * 1e3, "terms_mv": {
        name: value * 1e3 for name, value in terms.items()}}


def step_response(params, period, samples_per_bit=32, bits=64):
    """Sampled pulse response of one bit, from the model's transfer function."""
    step = period / samples_per_bit
    count = samples_per_bit * bits
    frequency = np.fft.rfftfreq(count, step)
    frequency[0] = frequency[1] / 10
    transfer = response(frequency, params)
    transfer[0] = transfer[0].real
    pulse = np.zeros(count)
    pulse[:samples_per_bit] = 1.0
    output = np.fft.irfft(np.fft.rfft(pulse) * transfer, count)
    return output, step


def waveform(params, bits, period, high, low=0.0, samples_per_bit=32, noise_rms=0.0, seed=1):
    """Differential output for a bit pattern, by superposing the one-bit pulse response."""
    bits = np.asarray(bits, dtype=float)
    span = max(64, 1 << int(np.ceil(np.log2(len(bits) + 16))))
    pulse, step = step_response(params, period, samples_per_bit, bits=span)
    levels = low + (high - low) * bits
    impulses = np.zeros(len(bits) * samples_per_bit)
    impulses[::samples_per_bit] = levels - np.mean(levels)
    output = fftconvolve(impulses, pulse)[: len(impulses)]
    # a constant mean current does not change the opening; add the dc gain for the level
    output = output + np.mean(levels) * response([1e6], params)[0].real
    if noise_rms:
        output = output + np.random.default_rng(seed).normal(0.0, noise_rms, output.size)
    time = np.arange(output.size) * step
    return time, output
